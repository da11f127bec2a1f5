VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO iffy__inv_2
  CLASS CORE ;
  FOREIGN iffy__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X ;
  SITE iffy_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.085 0.375 0.995 ;
        RECT 1.065 0.085 1.235 0.995 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 0.205 2.030 0.375 3.245 ;
        RECT 1.065 2.030 1.235 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 1.630 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.360 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.558000 ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.350 0.415 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.520800 ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.325 0.805 3.040 ;
    END
  END Y
END iffy__inv_2

MACRO iffy__buf_2
  CLASS CORE ;
  FOREIGN iffy__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X ;
  SITE iffy_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.205 0.085 0.375 0.715 ;
        RECT 1.165 0.085 1.335 0.995 ;
        RECT 2.025 0.085 2.195 0.995 ;
        RECT 0.000 -0.085 2.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.400 3.415 ;
        RECT 0.205 2.365 0.375 3.245 ;
        RECT 1.165 2.030 1.335 3.245 ;
        RECT 2.025 2.030 2.195 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 2.590 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.360 ;
    END
  END VNB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.196500 ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.350 0.415 1.750 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.520800 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.325 1.765 3.040 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.635 1.680 0.805 3.035 ;
        RECT 0.635 1.350 1.375 1.680 ;
        RECT 0.635 0.385 0.805 1.350 ;
  END
END iffy__buf_2

MACRO iffy__conb_1
  CLASS CORE ;
  FOREIGN iffy__conb_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X ;
  SITE iffy_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.665 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 0.635 2.030 0.805 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 1.630 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.360 ;
    END
  END VNB
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.296800 ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.345 0.375 3.040 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.111300 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.335 1.290 1.200 ;
    END
  END LO
  OBS
      LAYER li1 ;
        RECT 1.005 1.370 1.235 3.040 ;
        RECT 0.205 0.335 0.435 1.175 ;
  END
END iffy__conb_1

MACRO iffy__dfrtp_1
  CLASS CORE ;
  FOREIGN iffy__dfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.330 ;
  SYMMETRY X ;
  SITE iffy_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.085 0.775 0.550 ;
        RECT 3.325 0.085 3.495 0.550 ;
        RECT 7.370 0.085 7.540 0.550 ;
        RECT 8.320 0.085 8.490 0.890 ;
        RECT 0.000 -0.085 9.120 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.120 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 9.120 3.415 ;
        RECT 0.605 2.345 0.775 3.245 ;
        RECT 3.325 2.805 3.495 3.245 ;
        RECT 4.235 2.785 4.405 3.245 ;
        RECT 6.340 2.885 6.670 3.245 ;
        RECT 7.370 2.785 7.540 3.245 ;
        RECT 8.320 2.090 8.490 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 9.120 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 9.310 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.120 1.360 ;
    END
  END VNB
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.196500 ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.500 0.805 1.830 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.327600 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.280 1.840 3.050 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.318000 ;
    PORT
      LAYER li1 ;
        RECT 3.510 1.065 3.840 1.235 ;
        RECT 3.665 1.010 3.840 1.065 ;
        RECT 3.665 0.840 4.165 1.010 ;
        RECT 6.640 0.845 6.970 1.015 ;
        RECT 3.665 0.425 3.840 0.840 ;
        RECT 6.720 0.425 6.890 0.845 ;
        RECT 3.665 0.255 6.890 0.425 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 8.750 0.255 8.965 3.075 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.175 1.115 0.345 3.015 ;
        RECT 0.810 1.115 0.980 1.195 ;
        RECT 0.175 0.945 0.980 1.115 ;
        RECT 0.175 0.330 0.345 0.945 ;
        RECT 0.810 0.865 0.980 0.945 ;
        RECT 1.150 0.330 1.320 3.015 ;
        RECT 2.010 0.765 2.180 2.120 ;
        RECT 2.350 1.750 2.520 3.050 ;
        RECT 2.690 1.950 2.860 2.280 ;
        RECT 3.805 2.220 3.975 3.050 ;
        RECT 4.755 2.220 4.925 3.050 ;
        RECT 3.090 2.050 4.925 2.220 ;
        RECT 2.350 1.580 4.360 1.750 ;
        RECT 2.350 0.280 2.520 1.580 ;
        RECT 2.690 1.050 2.860 1.380 ;
        RECT 4.755 0.835 4.925 2.050 ;
        RECT 5.095 1.870 5.265 2.200 ;
        RECT 5.435 1.750 5.605 3.050 ;
        RECT 5.990 2.700 6.160 3.050 ;
        RECT 6.850 2.700 7.020 3.050 ;
        RECT 5.990 2.530 7.020 2.700 ;
        RECT 5.775 2.030 5.945 2.360 ;
        RECT 5.435 1.580 7.630 1.750 ;
        RECT 5.095 1.130 5.265 1.460 ;
        RECT 5.435 0.835 5.605 1.580 ;
        RECT 7.800 1.380 7.970 3.050 ;
        RECT 6.125 1.210 7.970 1.380 ;
        RECT 4.675 0.665 5.005 0.835 ;
        RECT 5.355 0.665 5.685 0.835 ;
        RECT 7.800 0.280 7.970 1.210 ;
      LAYER met1 ;
        RECT 0.115 2.105 0.405 2.150 ;
        RECT 1.950 2.105 2.240 2.150 ;
        RECT 2.630 2.105 2.920 2.150 ;
        RECT 5.035 2.105 5.325 2.150 ;
        RECT 0.115 1.965 5.325 2.105 ;
        RECT 5.715 2.080 6.005 2.310 ;
        RECT 0.115 1.920 0.405 1.965 ;
        RECT 1.950 1.920 2.240 1.965 ;
        RECT 2.630 1.920 2.920 1.965 ;
        RECT 5.035 1.920 5.325 1.965 ;
        RECT 1.090 1.365 1.380 1.410 ;
        RECT 2.630 1.365 2.920 1.410 ;
        RECT 5.035 1.365 5.325 1.410 ;
        RECT 5.790 1.365 5.930 2.080 ;
        RECT 1.090 1.225 5.930 1.365 ;
        RECT 1.090 1.180 1.380 1.225 ;
        RECT 2.630 1.180 2.920 1.225 ;
        RECT 5.035 1.180 5.325 1.225 ;
  END
END iffy__dfrtp_1

MACRO iffy__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN iffy__tapvpwrvgnd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X ;
  SITE iffy_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.085 0.335 1.055 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 0.670 3.330 ;
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
        RECT 0.145 2.305 0.335 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
END iffy__tapvpwrvgnd_1

MACRO iffy__fill_1
  CLASS CORE SPACER ;
  FOREIGN iffy__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X ;
  SITE iffy_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
      LAYER nwell ;
        RECT -0.190 1.700 0.670 3.330 ;
  END
END iffy__fill_1

END LIBRARY
