# row 0: GATE ends 14.99 um past the tap; row 1: WIDE spans the midpoint of a 29.98 um gap between taps
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN near ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 31000 8160 ) ;
COMPONENTS 7 ;
    - tap_left TAP + FIXED ( 0 0 ) N ;
    - fill FILL + PLACED ( 460 0 ) N ;
    - gate GATE + PLACED ( 14070 0 ) N ;
    - tap_start TAP + FIXED ( 0 4080 ) FS ;
    - wide WIDE + PLACED ( 10000 4080 ) FS ;
    - fill_far FILL + PLACED ( 29980 4080 ) FS ;
    - tap_end TAP + FIXED ( 30440 4080 ) FS ;
END COMPONENTS
END DESIGN
