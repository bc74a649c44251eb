.subckt haisram6_column bl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 wrp wrpb hld hldb ftb vnwp vdd vss
xcell0 bl wl0 wlb0 vvdd vgnd vnwp vss haisram6_bitcell
xcell1 bl wl1 wlb1 vvdd vgnd vnwp vss haisram6_bitcell
xcell2 bl wl2 wlb2 vvdd vgnd vnwp vss haisram6_bitcell
xcell3 bl wl3 wlb3 vvdd vgnd vnwp vss haisram6_bitcell
xcell4 bl wl4 wlb4 vvdd vgnd vnwp vss haisram6_bitcell
xcell5 bl wl5 wlb5 vvdd vgnd vnwp vss haisram6_bitcell
xcell6 bl wl6 wlb6 vvdd vgnd vnwp vss haisram6_bitcell
xcell7 bl wl7 wlb7 vvdd vgnd vnwp vss haisram6_bitcell
xcell8 bl wl8 wlb8 vvdd vgnd vnwp vss haisram6_bitcell
xcell9 bl wl9 wlb9 vvdd vgnd vnwp vss haisram6_bitcell
xcell10 bl wl10 wlb10 vvdd vgnd vnwp vss haisram6_bitcell
xcell11 bl wl11 wlb11 vvdd vgnd vnwp vss haisram6_bitcell
xcell12 bl wl12 wlb12 vvdd vgnd vnwp vss haisram6_bitcell
xcell13 bl wl13 wlb13 vvdd vgnd vnwp vss haisram6_bitcell
xcell14 bl wl14 wlb14 vvdd vgnd vnwp vss haisram6_bitcell
xcell15 bl wl15 wlb15 vvdd vgnd vnwp vss haisram6_bitcell
xrails vvdd vgnd wrp wrpb hld hldb ftb vnwp vdd vss haisram6_rails

* wire loads, 16 rows at a 2.8 um pitch plus the rails, about 50 um at 0.12 fF/um
cwbl bl vss 6f
cwvdd vvdd vss 6f
cwgnd vgnd vss 6f
.ends haisram6_column
