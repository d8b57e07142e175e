VERSION 5.8 ;
DESIGN atrpga_ctrl ;
COMPONENTS 5 ;
    - _01_ sky130_fd_sc_hd__conb_1 + PLACED ( 1000 2000 ) N ;
    - \core.term[1].decode sky130_fd_sc_hd__nor4_1 + PLACED ( 3000 2000 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 5000 2000 ) N ;
    - FILLER_0_2 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 6000 2000 ) N ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 7000 2000 ) N ;
END COMPONENTS
END DESIGN
