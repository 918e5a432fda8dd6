VERSION 5.8 ;
DESIGN zedrail_block ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - u0 inv_1 + PLACED ( 0 0 ) N ;
    u1 inv_1 PLACED 1380 0 N ;
END COMPONENTS
END DESIGN
