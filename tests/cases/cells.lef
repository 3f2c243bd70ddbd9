# Macros for the cell area reader: one good, one whose name extends the good
# one, one without SIZE and one with a garbled SIZE.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE coreSite
  CLASS CORE ;
  SIZE 0.054 BY 0.27 ;
END coreSite

MACRO INVx1_ASAP7_75t_R2
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;
END INVx1_ASAP7_75t_R2

MACRO INVx1_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INVx1_ASAP7_75t_R 0 0 ;
  SIZE 0.162 BY 0.27 ;
  SYMMETRY X Y ;
  SITE coreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.018 0.126 0.078 0.144 ;
    END
  END A
END INVx1_ASAP7_75t_R

MACRO NOSIZE
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
END NOSIZE

MACRO GARBLED
  CLASS CORE ;
  SIZE 0.162 BY ;
END GARBLED

MACRO WORDSIZE
  CLASS CORE ;
  SIZE 0.162 x 0.27 ;
END WORDSIZE

MACRO ZEROSIZE
  CLASS CORE ;
  SIZE 0 BY 0.27 ;
END ZEROSIZE

MACRO TWOSIZES
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;
  SIZE 0.216 BY 0.27 ;
END TWOSIZES

MACRO UNCLOSED
  CLASS CORE ;
  SIZE 0.162 BY 0.27 ;

END LIBRARY
