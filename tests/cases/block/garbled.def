# a component whose placement is garbled
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN far ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 16000 4080 ) ;
COMPONENTS 3 ;
    - tap_left TAP + FIXED ( 0 0 ) N ;
    - fill FILL + PLACED ( 15470 0 ) N ;
    - gate GATE + PLACED ( 14O90 0 ) N ;
END COMPONENTS
END DESIGN
