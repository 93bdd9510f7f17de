VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sequencer ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10000 ) ;
COMPONENTS 10 ;
    - DECAP_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - FILLER_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 1380 0 ) N ;
    - FILLER_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 1840 0 ) N ;
    - FILLER_2 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 2300 0 ) N ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5980 0 ) N ;
    - u1 sky130_fd_sc_hd__inv_1 + PLACED ( 6440 0 ) N ;
    - u2 sky130_fd_sc_hd__inv_2 + PLACED ( 7820 0 ) N ;
    - u3 sky130_fd_sc_hd__buf_1 + PLACED ( 9660 0 ) N ;
    - u4 sky130_fd_sc_hd__inv_1 + PLACED ( 11040 0 ) N ;
    - u5 sky130_fd_sc_hd__buf_1 + PLACED ( 12420 0 ) N ;
END COMPONENTS
END DESIGN
