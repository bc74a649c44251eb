.subckt haisram6 clk addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 we hold_en ft0 ft1 ft2 pd0 pd1 trim_start trim_done trim_code0 trim_code1 trim_code2 vdd vss

* well bias
xwell vnwp vdd vss haisram6_wellbias

* trim search
xtrim clk trim_start dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 own saddr0 saddr1 saddr2 saddr3 sdin0 sdin1 sdin2 sdin3 sdin4 sdin5 sdin6 sdin7 sdin8 sdin9 sdin10 sdin11 sdin12 sdin13 sdin14 sdin15 swe scode0 scode1 scode2 trim_done trim_code0 trim_code1 trim_code2 vnwp vdd vss haisram6_trim

* input multiplexers and latches
xsel own trim_start sel selb vnwp vdd vss haisram6_inselect
xla0 addr0 saddr0 sel selb len lenb a0 ab0 vnwp vdd vss haisram6_inlatch
xla1 addr1 saddr1 sel selb len lenb a1 ab1 vnwp vdd vss haisram6_inlatch
xla2 addr2 saddr2 sel selb len lenb a2 ab2 vnwp vdd vss haisram6_inlatch
xla3 addr3 saddr3 sel selb len lenb a3 ab3 vnwp vdd vss haisram6_inlatch
xld0 din0 sdin0 sel selb len lenb dq0 dqb0 vnwp vdd vss haisram6_inlatch
xld1 din1 sdin1 sel selb len lenb dq1 dqb1 vnwp vdd vss haisram6_inlatch
xld2 din2 sdin2 sel selb len lenb dq2 dqb2 vnwp vdd vss haisram6_inlatch
xld3 din3 sdin3 sel selb len lenb dq3 dqb3 vnwp vdd vss haisram6_inlatch
xld4 din4 sdin4 sel selb len lenb dq4 dqb4 vnwp vdd vss haisram6_inlatch
xld5 din5 sdin5 sel selb len lenb dq5 dqb5 vnwp vdd vss haisram6_inlatch
xld6 din6 sdin6 sel selb len lenb dq6 dqb6 vnwp vdd vss haisram6_inlatch
xld7 din7 sdin7 sel selb len lenb dq7 dqb7 vnwp vdd vss haisram6_inlatch
xld8 din8 sdin8 sel selb len lenb dq8 dqb8 vnwp vdd vss haisram6_inlatch
xld9 din9 sdin9 sel selb len lenb dq9 dqb9 vnwp vdd vss haisram6_inlatch
xld10 din10 sdin10 sel selb len lenb dq10 dqb10 vnwp vdd vss haisram6_inlatch
xld11 din11 sdin11 sel selb len lenb dq11 dqb11 vnwp vdd vss haisram6_inlatch
xld12 din12 sdin12 sel selb len lenb dq12 dqb12 vnwp vdd vss haisram6_inlatch
xld13 din13 sdin13 sel selb len lenb dq13 dqb13 vnwp vdd vss haisram6_inlatch
xld14 din14 sdin14 sel selb len lenb dq14 dqb14 vnwp vdd vss haisram6_inlatch
xld15 din15 sdin15 sel selb len lenb dq15 dqb15 vnwp vdd vss haisram6_inlatch
xlwe we swe sel selb len lenb wq wqb vnwp vdd vss haisram6_inlatch
xlft0 ft0 scode0 sel selb len lenb c0 cb0 vnwp vdd vss haisram6_inlatch
xlft1 ft1 scode1 sel selb len lenb c1 cb1 vnwp vdd vss haisram6_inlatch
xlft2 ft2 scode2 sel selb len lenb c2 cb2 vnwp vdd vss haisram6_inlatch

* timing, decoder and footer bias
xtiming clk wq hold_en pd0 pd1 ftb go wrp wrpb wde wdeb rde rdeb kon konb pdis hld hldb len lenb vnwp vdd vss haisram6_timing
xdec a0 a1 a2 a3 ab0 ab1 ab2 ab3 wq go wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vnwp vdd vss haisram6_decoder
xftbias c0 c1 c2 cb0 cb1 cb2 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_ftbias

* array and column i/o
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd vss haisram6_array
xio0 bl0 dq0 dqb0 pdis wde wdeb rde rdeb kon konb dout0 vnwp vdd vss haisram6_colio
xio1 bl1 dq1 dqb1 pdis wde wdeb rde rdeb kon konb dout1 vnwp vdd vss haisram6_colio
xio2 bl2 dq2 dqb2 pdis wde wdeb rde rdeb kon konb dout2 vnwp vdd vss haisram6_colio
xio3 bl3 dq3 dqb3 pdis wde wdeb rde rdeb kon konb dout3 vnwp vdd vss haisram6_colio
xio4 bl4 dq4 dqb4 pdis wde wdeb rde rdeb kon konb dout4 vnwp vdd vss haisram6_colio
xio5 bl5 dq5 dqb5 pdis wde wdeb rde rdeb kon konb dout5 vnwp vdd vss haisram6_colio
xio6 bl6 dq6 dqb6 pdis wde wdeb rde rdeb kon konb dout6 vnwp vdd vss haisram6_colio
xio7 bl7 dq7 dqb7 pdis wde wdeb rde rdeb kon konb dout7 vnwp vdd vss haisram6_colio
xio8 bl8 dq8 dqb8 pdis wde wdeb rde rdeb kon konb dout8 vnwp vdd vss haisram6_colio
xio9 bl9 dq9 dqb9 pdis wde wdeb rde rdeb kon konb dout9 vnwp vdd vss haisram6_colio
xio10 bl10 dq10 dqb10 pdis wde wdeb rde rdeb kon konb dout10 vnwp vdd vss haisram6_colio
xio11 bl11 dq11 dqb11 pdis wde wdeb rde rdeb kon konb dout11 vnwp vdd vss haisram6_colio
xio12 bl12 dq12 dqb12 pdis wde wdeb rde rdeb kon konb dout12 vnwp vdd vss haisram6_colio
xio13 bl13 dq13 dqb13 pdis wde wdeb rde rdeb kon konb dout13 vnwp vdd vss haisram6_colio
xio14 bl14 dq14 dqb14 pdis wde wdeb rde rdeb kon konb dout14 vnwp vdd vss haisram6_colio
xio15 bl15 dq15 dqb15 pdis wde wdeb rde rdeb kon konb dout15 vnwp vdd vss haisram6_colio

* wire loads across the 16 columns, estimated at 0.15 fF/um over 100 um
cwpdis pdis vss 15f
cwwde wde vss 15f
cwwdeb wdeb vss 15f
cwrde rde vss 15f
cwrdeb rdeb vss 15f
cwkon kon vss 15f
cwkonb konb vss 15f
cwlen len vss 15f
cwlenb lenb vss 15f
cwclk clk vss 15f

.ends haisram6
