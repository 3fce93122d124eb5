VERSION 5.7 ;
BUSBITCHARS "[]" ;
# MACRO commented_out
MACRO wide_cell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.1 0.1 0.5 0.5 ;
    END
  END A
END wide_cell

MACRO no_size
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
END no_size

MACRO zero_width
  CLASS CORE ;
  SIZE 0.000 BY 2.720 ;
END zero_width

MACRO garbled_size
  CLASS CORE ;
  SIZE 4.600 2.720 ;
END garbled_size

MACRO narrow_cell
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END narrow_cell

END LIBRARY
