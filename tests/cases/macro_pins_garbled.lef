VERSION 5.8 ;
MACRO small
  CLASS BLOCK ;
  SIZE 100 BY 50 ;
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 100 2 ;
      LAYER Metal1 ;
        RECT 0 48 100 50 ;
      LAYER Metal1 ;
        RECT 0 0 2 50 ;
      LAYER Metal1 ;
        RECT 98 0 100 50 ;
    END
  END vss
  PIN trim0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 8.5 2 8.9 ;
    END
  END trim0
  PIN out
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 60 48 61 50 ;
    END
  END out
  OBS
    LAYER Metal2 ;
      RECT 0 0 100 50 ;
  END
END small
END LIBRARY
