# typed for the tests of seq2spice --def: six made-up components, no flow run
VERSION 5.8 ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 6 ;
    - DECAP_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 1000 1000 ) N ;
    - FILLER_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 2380 1000 ) N ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 2840 1000 ) N ;
    - clkload0 sky130_fd_sc_hd__clkbuf_1 + SOURCE TIMING + PLACED ( 3300 1000 ) N ;
    - u1 sky130_fd_sc_hd__inv_1 + PLACED ( 4680 1000 ) N ;
    - u2 sky130_fd_sc_hd__inv_1 + PLACED ( 6060 1000 ) FS ;
END COMPONENTS
END DESIGN
