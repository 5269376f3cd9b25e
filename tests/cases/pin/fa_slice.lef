# ----------------------------------------------------------------------------
# fa_slice.lef                     synthetic bit slice for the pin check
# ----------------------------------------------------------------------------
# Written by hand: tracks shifted two columns right, CK and CKB crossed once,
# and a Metal2 obstruction exactly 0.21 um beside the column of A.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fa_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fa_slice 0 0 ;
  SIZE 11.520 BY 10.080 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.660 3.080 5.860 3.920 ;
    END
  END A
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.580 4.760 7.780 5.600 ;
    END
  END S
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.500 0.000 9.700 0.840 ;
    END
  END CI
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.500 9.240 9.700 10.080 ;
    END
  END CO
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 0.000 1.540 10.080 ;
    END
  END VBP
  PIN VBPL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.820 0.000 2.020 10.080 ;
    END
  END VBPL
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.300 0.000 2.500 10.080 ;
    END
  END VBN
  PIN VBN0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.780 0.000 2.980 10.080 ;
    END
  END VBN0
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 0.000 3.940 4.800 ;
        RECT 4.220 4.600 4.420 10.080 ;
      LAYER Metal3 ;
        RECT 3.740 4.600 4.420 4.800 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 4.220 0.000 4.420 3.000 ;
        RECT 4.700 2.800 4.900 6.200 ;
        RECT 3.740 6.000 3.940 10.080 ;
      LAYER Metal3 ;
        RECT 4.220 2.800 4.900 3.000 ;
        RECT 3.740 6.000 4.900 6.200 ;
    END
  END CKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 9.530 11.520 9.970 ;
        RECT 0.110 0.660 0.550 9.530 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.660 0.110 11.520 0.550 ;
        RECT 10.970 0.550 11.410 9.420 ;
      LAYER Metal2 ;
        RECT 3.260 0.000 3.460 10.080 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.600 3.300 9.800 3.460 ;
    LAYER Metal2 ;
      RECT 6.070 5.000 6.270 7.000 ;
      RECT 9.500 0.840 9.700 4.000 ;
    LAYER Metal3 ;
      RECT 1.290 8.400 10.000 8.600 ;
  END
END fa_slice

END LIBRARY
