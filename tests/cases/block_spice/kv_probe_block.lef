VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO kv_probe_block
  FOREIGN kv_probe_block 0 0 ;
  CLASS BLOCK ;
  SIZE 20 BY 12 ;
  PIN VDD
    USE POWER ;
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    USE GROUND ;
    DIRECTION INOUT ;
  END VSS
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  19.28 4.22 20 4.42 ;
    END
  END CLK
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  19.28 5.18 20 5.38 ;
    END
  END EN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  19.28 7.1 20 7.3 ;
    END
  END OUT
  PIN P[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 4.22 0.72 4.42 ;
    END
  END P[0]
  PIN P[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 5.18 0.72 5.38 ;
    END
  END P[1]
  OBS
    LAYER Metal1 ;
      RECT  2.4 2.28 17.28 9.84 ;
  END
END kv_probe_block

END LIBRARY
