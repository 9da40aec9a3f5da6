VERSION 5.8 ;
DESIGN case_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20160 15120 ) ;
COMPONENTS 6 ;
    - adder scaddle_fa_1 + PLACED ( 960 0 ) N ;
    - carry scaddle_maj3_1 + PLACED ( 960 3780 ) FS ;
    - sum_b scaddle_xor2_2 + PLACED ( 5760 3780 ) FN ;
    - flop sg13g2_dfrbpq_1 + PLACED ( 9600 0 ) S ;
    - FILLER_0_1 sg13g2_fill_2 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - tie sg13g2_tiehi + PLACED ( 12000 0 ) N ;
END COMPONENTS
END DESIGN
