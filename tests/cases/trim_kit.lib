library ("trim_kit") {
    /* pins of some sky130_fd_sc_hd cells, from sky130_fd_sc_hd__tt_025C_1v80.lib */
    cell ("sky130_fd_sc_hd__nand4_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0023120000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0023910000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0023490000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0022960000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand4_2") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0042940000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0043790000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0043170000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0044380000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0090040000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand3_4") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0086630000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0085870000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0087760000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand4_4") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0084590000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0084720000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0085330000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0087390000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__inv_16") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0334420000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0023150000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0023240000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_4") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0085370000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0088300000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0044590000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nor2_4") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0087330000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0086870000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_8") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPB") {
            pg_type : "primary_ground";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_ground";
        }
        pin ("A") {
            capacitance : 0.0169330000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0172050000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
