# ----------------------------------------------------------------------------
# stscl_add8.lef                   synthetic 8-bit macro for the pin check
# ----------------------------------------------------------------------------
# Written by hand: data pins of bits 0 and 1 at the right edge on Metal3
# tracks, each with the end of its Metal3 stub, CK and CKB crossed eight
# times, and a Metal3 rail exactly 0.31 um from the track of A0.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO stscl_add8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stscl_add8 0 0 ;
  SIZE 14.400 BY 80.640 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 3.420 13.540 4.260 ;
      LAYER Metal3 ;
        RECT 10.000 3.740 13.590 3.940 ;
    END
  END A0
  PIN S0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 6.300 13.540 7.140 ;
      LAYER Metal3 ;
        RECT 10.000 6.620 13.590 6.820 ;
    END
  END S0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 13.500 13.540 14.340 ;
      LAYER Metal3 ;
        RECT 10.000 13.820 13.590 14.020 ;
    END
  END A1
  PIN S1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.340 16.380 13.540 17.220 ;
      LAYER Metal3 ;
        RECT 10.000 16.700 13.590 16.900 ;
    END
  END S1
  PIN CI0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.500 0.000 9.700 0.840 ;
    END
  END CI0
  PIN CO7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.500 79.800 9.700 80.640 ;
    END
  END CO7
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 0.000 0.580 80.640 ;
    END
  END VBP
  PIN VBPL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 0.000 1.060 80.640 ;
    END
  END VBPL
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 0.000 1.540 80.640 ;
    END
  END VBN
  PIN VBN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 0.000 2.020 80.640 ;
    END
  END VBN0
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 2.780 0.000 2.980 5.000 ;
        RECT 2.780 75.000 2.980 80.640 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 3.260 0.000 3.460 5.000 ;
        RECT 3.260 75.000 3.460 80.640 ;
    END
  END CKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 80.090 14.400 80.530 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.110 14.400 0.550 ;
      LAYER Metal2 ;
        RECT 2.300 0.000 2.500 80.640 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 13.340 8.000 13.540 9.000 ;
    LAYER Metal3 ;
      RECT 1.000 4.150 14.400 4.350 ;
      RECT 2.000 13.820 9.000 14.020 ;
  END
END stscl_add8

END LIBRARY
