VERSION 5.8 ;
DESIGN diagonal ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - u0 inv_1 + PLACED ( 0 0 ) N ;
    - t0 tap_1 + FIXED ( 1380 0 ) N ;
    - f0 fill_1 + PLACED ( 3220 0 ) N ;
    - f1 fill_1 + PLACED ( 1380 4080 ) FS ;
    - u1 inv_1 + PLACED ( 1840 4080 ) FS ;
    - u2 inv_1 + PLACED ( 3680 4080 ) FS ;
END COMPONENTS
END DESIGN
