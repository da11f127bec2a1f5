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
  SIZE 9.600 BY 3.330 ;
  SYMMETRY X ;
  SITE iffy_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.085 0.775 0.550 ;
        RECT 1.670 0.085 1.840 0.550 ;
        RECT 4.320 0.085 4.490 0.550 ;
        RECT 4.840 0.085 5.010 0.550 ;
        RECT 6.925 0.085 7.095 0.550 ;
        RECT 8.805 0.085 8.975 0.890 ;
        RECT 0.000 -0.085 9.600 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 9.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 9.600 3.415 ;
        RECT 0.605 2.345 0.775 3.245 ;
        RECT 1.590 2.865 1.920 3.245 ;
        RECT 3.760 2.885 4.090 3.245 ;
        RECT 4.760 2.865 5.090 3.245 ;
        RECT 6.845 2.885 7.175 3.245 ;
        RECT 8.145 2.885 8.475 3.245 ;
        RECT 8.805 2.090 8.975 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 9.600 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.700 9.790 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.600 1.360 ;
    END
  END VNB
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.228000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.500 0.805 1.830 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.500 1.765 1.830 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.319500 ;
    PORT
      LAYER li1 ;
        RECT 4.095 0.720 4.265 1.380 ;
        RECT 7.355 0.840 7.540 1.380 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.470250 ;
    PORT
      LAYER li1 ;
        RECT 9.235 0.255 9.445 3.075 ;
    END
  END Q
  OBS
      LAYER met1 ;
        RECT 4.035 0.995 4.325 1.040 ;
        RECT 7.295 0.995 7.585 1.040 ;
        RECT 4.035 0.855 7.585 0.995 ;
        RECT 4.035 0.810 4.325 0.855 ;
        RECT 7.295 0.810 7.585 0.855 ;
      LAYER li1 ;
        RECT 0.175 1.115 0.345 3.015 ;
        RECT 0.810 1.115 0.980 1.195 ;
        RECT 0.175 0.945 0.980 1.115 ;
        RECT 0.175 0.330 0.345 0.945 ;
        RECT 0.810 0.865 0.980 0.945 ;
        RECT 1.150 0.330 1.320 3.015 ;
        RECT 2.175 0.280 2.345 3.050 ;
        RECT 2.515 0.995 2.685 2.120 ;
        RECT 2.855 1.750 3.025 3.050 ;
        RECT 3.410 2.700 3.580 3.050 ;
        RECT 4.320 2.700 4.490 3.050 ;
        RECT 3.410 2.530 4.490 2.700 ;
        RECT 3.195 1.950 3.365 2.280 ;
        RECT 5.270 2.220 5.440 3.050 ;
        RECT 3.605 2.050 5.440 2.220 ;
        RECT 4.930 1.750 5.100 1.830 ;
        RECT 2.855 1.580 5.100 1.750 ;
        RECT 2.855 0.280 3.025 1.580 ;
        RECT 4.930 1.500 5.100 1.580 ;
        RECT 3.195 1.050 3.365 1.380 ;
        RECT 5.270 0.280 5.440 2.050 ;
        RECT 5.610 1.770 5.780 2.120 ;
        RECT 5.950 1.750 6.120 3.050 ;
        RECT 6.290 2.085 6.460 2.415 ;
        RECT 7.645 2.220 7.815 3.050 ;
        RECT 6.690 2.050 8.395 2.220 ;
        RECT 7.885 1.750 8.055 1.830 ;
        RECT 5.950 1.580 8.055 1.750 ;
        RECT 5.610 1.185 5.780 1.515 ;
        RECT 5.950 0.280 6.120 1.580 ;
        RECT 7.885 1.500 8.055 1.580 ;
        RECT 8.225 1.380 8.395 2.050 ;
        RECT 8.895 1.380 9.065 1.460 ;
        RECT 8.225 1.210 9.065 1.380 ;
        RECT 8.225 0.280 8.395 1.210 ;
        RECT 8.895 1.130 9.065 1.210 ;
      LAYER met1 ;
        RECT 0.115 2.105 0.405 2.150 ;
        RECT 2.455 2.105 2.745 2.150 ;
        RECT 3.135 2.105 3.425 2.150 ;
        RECT 5.550 2.105 5.840 2.150 ;
        RECT 0.115 1.965 5.840 2.105 ;
        RECT 6.230 2.080 6.520 2.310 ;
        RECT 0.115 1.920 0.405 1.965 ;
        RECT 2.455 1.920 2.745 1.965 ;
        RECT 3.135 1.920 3.425 1.965 ;
        RECT 5.550 1.920 5.840 1.965 ;
        RECT 1.090 1.365 1.380 1.410 ;
        RECT 3.135 1.365 3.425 1.410 ;
        RECT 5.550 1.365 5.840 1.410 ;
        RECT 6.305 1.365 6.445 2.080 ;
        RECT 1.090 1.225 6.445 1.365 ;
        RECT 1.090 1.180 1.380 1.225 ;
        RECT 3.135 1.180 3.425 1.225 ;
        RECT 5.550 1.180 5.840 1.225 ;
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
        RECT 0.145 0.085 0.335 1.015 ;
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
        RECT 0.145 2.350 0.335 3.245 ;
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
