VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2760 8160 ) ;
ROW ROW_0 zr12t 0 0 N DO 6 BY 1 STEP 460 0 ;
ROW ROW_1 zr12t 0 4080 FS DO 6 BY 1 STEP 460 0 ;
COMPONENTS 7 ;
    - u0 inv_1 + PLACED ( 0 0 ) N ;
    - f0 fill_1 + PLACED ( 1380 0 ) N ;
    - f1 fill_1 + PLACED ( 1840 0 ) N ;
    - f2 fill_1 + PLACED ( 2300 0 ) N ;
    - t0 tap_1 + FIXED ( 0 4080 ) FS ;
    - u1 inv_1 + PLACED ( 460 4080 ) FS ;
    - f3 fill_1 + PLACED ( 1840 4080 ) FS ;
END COMPONENTS
END DESIGN
