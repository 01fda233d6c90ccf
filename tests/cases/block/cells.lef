# tap distance fixture cells: a tap, a narrow and a wide logic cell and a filler, sizes only
VERSION 5.8 ;
MACRO TAP
  CLASS CORE WELLTAP ;
  SIZE 0.46 BY 4.08 ;
END TAP
MACRO GATE
  CLASS CORE ;
  SIZE 1.38 BY 4.08 ;
END GATE
MACRO WIDE
  CLASS CORE ;
  SIZE 10 BY 4.08 ;
END WIDE
MACRO FILL
  CLASS CORE SPACER ;
  SIZE 0.46 BY 4.08 ;
END FILL
END LIBRARY
