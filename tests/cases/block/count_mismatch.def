VERSION 5.8 ;
DESIGN zedrail_block ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 3 ;
    - u0 inv_1 + PLACED ( 0 0 ) N ;
    - TAP_0 tap_1 + SOURCE DIST + FIXED ( 1380 0 ) N ;
END COMPONENTS
END DESIGN
