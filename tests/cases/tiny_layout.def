VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10000 ) ;
COMPONENTS 8 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 460 2720 ) N ;
    - FILLER_0_9 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 4600 2720 ) N ;
    - TAP_TAPCELL_ROW_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 920 2720 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 1380 2720 ) N ;
    - _2_ sky130_fd_sc_hd__dfrtn_1 + PLACED ( 1840 2720 ) N ;
    - u\[0\] sky130_fd_sc_hd__nand2_1 + PLACED ( 6900 2720 ) N ;
    - _3_ sky130_fd_sc_hd__buf_1 + PLACED ( 7820 2720 ) N ;
    - _4_ sky130_fd_sc_hd__conb_1 + PLACED ( 9660 2720 ) N ;
END COMPONENTS
END DESIGN
