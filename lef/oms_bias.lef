#==============================================================================
# oms_bias.lef           written by python3 -m omslope.lef oms_bias
#==============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO oms_bias
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN oms_bias 0.000 0.000 ;
  SIZE 432.480 BY 7.560 ;
  SYMMETRY X ;
  SITE oms_hv_site ;
  PIN BIAS_EN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.060 0.250 2.260 1.550 ;
    END
  END BIAS_EN_N
  PIN NBIAS1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 42.860 0.250 43.060 1.550 ;
    END
  END NBIAS1
  PIN NBIAS2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 236.295 0.110 284.300 0.310 ;
        RECT 284.300 0.110 284.500 1.350 ;
        RECT 236.295 0.310 236.495 0.830 ;
        RECT 238.255 0.310 238.455 0.830 ;
        RECT 240.215 0.310 240.415 0.830 ;
        RECT 242.175 0.310 242.375 0.830 ;
        RECT 244.135 0.310 244.335 0.830 ;
        RECT 246.095 0.310 246.295 0.830 ;
        RECT 248.055 0.310 248.255 0.830 ;
        RECT 250.015 0.310 250.215 0.830 ;
        RECT 251.975 0.310 252.175 0.830 ;
        RECT 253.935 0.310 254.135 0.830 ;
        RECT 255.895 0.310 256.095 0.830 ;
        RECT 257.855 0.310 258.055 0.830 ;
        RECT 259.815 0.310 260.015 0.830 ;
        RECT 261.775 0.310 261.975 0.830 ;
        RECT 263.735 0.310 263.935 0.830 ;
        RECT 265.695 0.310 265.895 0.830 ;
        RECT 267.655 0.310 267.855 0.830 ;
        RECT 269.615 0.310 269.815 0.830 ;
        RECT 271.575 0.310 271.775 0.830 ;
        RECT 273.535 0.310 273.735 0.830 ;
        RECT 275.495 0.310 275.695 0.830 ;
        RECT 277.455 0.310 277.655 0.830 ;
        RECT 279.415 0.310 279.615 0.830 ;
        RECT 281.375 0.310 281.575 0.830 ;
        RECT 283.335 0.310 283.535 0.830 ;
    END
  END NBIAS2
  PIN PBIAS1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 41.900 0.250 42.100 1.550 ;
    END
  END PBIAS1
  PIN PBIAS2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 283.340 6.210 283.540 7.310 ;
    END
  END PBIAS2
  PIN CNTR
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 297.740 3.910 297.940 5.090 ;
        RECT 297.695 5.090 297.985 5.290 ;
    END
  END CNTR
  PIN CBIAS_N
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 285.740 2.350 285.940 2.950 ;
        RECT 285.695 2.950 285.985 3.150 ;
        RECT 285.740 3.150 285.940 3.650 ;
    END
  END CBIAS_N
  PIN CBIAS_P
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 286.700 2.350 286.900 2.500 ;
        RECT 286.655 2.500 286.945 2.700 ;
        RECT 286.700 2.700 286.900 3.650 ;
    END
  END CBIAS_P
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 2.220 0.565 3.560 ;
        RECT 2.165 2.220 2.325 3.560 ;
        RECT 2.675 2.220 2.835 3.560 ;
        RECT 4.065 2.220 4.225 3.560 ;
        RECT 8.825 2.220 8.985 3.560 ;
        RECT 13.585 2.220 13.745 3.560 ;
        RECT 18.345 2.220 18.505 3.560 ;
        RECT 23.105 2.220 23.265 3.560 ;
        RECT 27.865 2.220 28.025 3.560 ;
        RECT 32.625 2.220 32.785 3.560 ;
        RECT 37.385 2.220 37.545 3.560 ;
        RECT 42.145 2.220 42.305 3.560 ;
        RECT 46.905 2.220 47.065 3.560 ;
        RECT 51.665 2.220 51.825 3.560 ;
        RECT 56.425 2.220 56.585 3.560 ;
        RECT 61.185 2.220 61.345 3.560 ;
        RECT 65.945 2.220 66.105 3.560 ;
        RECT 70.705 2.220 70.865 3.560 ;
        RECT 75.465 2.220 75.625 3.560 ;
        RECT 80.225 2.220 80.385 3.560 ;
        RECT 80.735 2.220 80.895 3.560 ;
        RECT 85.495 2.220 85.655 3.560 ;
        RECT 90.255 2.220 90.415 3.560 ;
        RECT 95.015 2.220 95.175 3.560 ;
        RECT 99.775 2.220 99.935 3.560 ;
        RECT 104.535 2.220 104.695 3.560 ;
        RECT 109.295 2.220 109.455 3.560 ;
        RECT 114.055 2.220 114.215 3.560 ;
        RECT 118.815 2.220 118.975 3.560 ;
        RECT 123.575 2.220 123.735 3.560 ;
        RECT 128.335 2.220 128.495 3.560 ;
        RECT 133.095 2.220 133.255 3.560 ;
        RECT 137.855 2.220 138.015 3.560 ;
        RECT 142.615 2.220 142.775 3.560 ;
        RECT 147.375 2.220 147.535 3.560 ;
        RECT 152.135 2.220 152.295 3.560 ;
        RECT 156.895 2.220 157.055 3.560 ;
        RECT 157.405 2.220 157.565 3.560 ;
        RECT 162.165 2.220 162.325 3.560 ;
        RECT 166.925 2.220 167.085 3.560 ;
        RECT 171.685 2.220 171.845 3.560 ;
        RECT 176.445 2.220 176.605 3.560 ;
        RECT 181.205 2.220 181.365 3.560 ;
        RECT 185.965 2.220 186.125 3.560 ;
        RECT 190.725 2.220 190.885 3.560 ;
        RECT 195.485 2.220 195.645 3.560 ;
        RECT 200.245 2.220 200.405 3.560 ;
        RECT 205.005 2.220 205.165 3.560 ;
        RECT 209.765 2.220 209.925 3.560 ;
        RECT 214.525 2.220 214.685 3.560 ;
        RECT 219.285 2.220 219.445 3.560 ;
        RECT 224.045 2.220 224.205 3.560 ;
        RECT 228.805 2.220 228.965 3.560 ;
        RECT 233.565 2.220 233.725 3.560 ;
        RECT 307.825 2.220 307.985 3.560 ;
        RECT 309.585 2.220 309.745 3.560 ;
        RECT 311.345 2.220 311.505 3.560 ;
        RECT 315.895 2.220 316.055 3.560 ;
        RECT 317.655 2.220 317.815 3.560 ;
        RECT 319.415 2.220 319.575 3.560 ;
        RECT 319.925 2.220 320.085 3.560 ;
        RECT 321.685 2.220 321.845 3.560 ;
        RECT 323.445 2.220 323.605 3.560 ;
        RECT 325.205 2.220 325.365 3.560 ;
        RECT 326.965 2.220 327.125 3.560 ;
        RECT 328.725 2.220 328.885 3.560 ;
        RECT 330.485 2.220 330.645 3.560 ;
        RECT 332.245 2.220 332.405 3.560 ;
        RECT 334.005 2.220 334.165 3.560 ;
        RECT 335.765 2.220 335.925 3.560 ;
        RECT 337.525 2.220 337.685 3.560 ;
        RECT 339.285 2.220 339.445 3.560 ;
        RECT 341.045 2.220 341.205 3.560 ;
        RECT 342.805 2.220 342.965 3.560 ;
        RECT 344.565 2.220 344.725 3.560 ;
        RECT 346.325 2.220 346.485 3.560 ;
        RECT 348.085 2.220 348.245 3.560 ;
        RECT 349.845 2.220 350.005 3.560 ;
        RECT 351.605 2.220 351.765 3.560 ;
        RECT 353.365 2.220 353.525 3.560 ;
        RECT 355.125 2.220 355.285 3.560 ;
        RECT 355.635 2.220 355.795 3.560 ;
        RECT 357.025 2.220 357.185 3.560 ;
        RECT 0.000 3.560 432.480 4.000 ;
        RECT 7.955 4.000 8.115 5.340 ;
        RECT 12.715 4.000 12.875 5.340 ;
        RECT 17.475 4.000 17.635 5.340 ;
        RECT 22.235 4.000 22.395 5.340 ;
        RECT 26.995 4.000 27.155 5.340 ;
        RECT 31.755 4.000 31.915 5.340 ;
        RECT 36.515 4.000 36.675 5.340 ;
        RECT 41.275 4.000 41.435 5.340 ;
        RECT 46.035 4.000 46.195 5.340 ;
        RECT 50.795 4.000 50.955 5.340 ;
        RECT 55.555 4.000 55.715 5.340 ;
        RECT 60.315 4.000 60.475 5.340 ;
        RECT 65.075 4.000 65.235 5.340 ;
        RECT 69.835 4.000 69.995 5.340 ;
        RECT 74.595 4.000 74.755 5.340 ;
        RECT 79.355 4.000 79.515 5.340 ;
        RECT 84.115 4.000 84.275 5.340 ;
        RECT 84.625 4.000 84.785 5.340 ;
        RECT 89.385 4.000 89.545 5.340 ;
        RECT 94.145 4.000 94.305 5.340 ;
        RECT 98.905 4.000 99.065 5.340 ;
        RECT 103.665 4.000 103.825 5.340 ;
        RECT 108.425 4.000 108.585 5.340 ;
        RECT 113.185 4.000 113.345 5.340 ;
        RECT 117.945 4.000 118.105 5.340 ;
        RECT 122.705 4.000 122.865 5.340 ;
        RECT 127.465 4.000 127.625 5.340 ;
        RECT 132.225 4.000 132.385 5.340 ;
        RECT 136.985 4.000 137.145 5.340 ;
        RECT 141.745 4.000 141.905 5.340 ;
        RECT 146.505 4.000 146.665 5.340 ;
        RECT 151.265 4.000 151.425 5.340 ;
        RECT 156.025 4.000 156.185 5.340 ;
        RECT 160.785 4.000 160.945 5.340 ;
        RECT 161.295 4.000 161.455 5.340 ;
        RECT 166.055 4.000 166.215 5.340 ;
        RECT 170.815 4.000 170.975 5.340 ;
        RECT 175.575 4.000 175.735 5.340 ;
        RECT 180.335 4.000 180.495 5.340 ;
        RECT 185.095 4.000 185.255 5.340 ;
        RECT 189.855 4.000 190.015 5.340 ;
        RECT 194.615 4.000 194.775 5.340 ;
        RECT 199.375 4.000 199.535 5.340 ;
        RECT 204.135 4.000 204.295 5.340 ;
        RECT 208.895 4.000 209.055 5.340 ;
        RECT 213.655 4.000 213.815 5.340 ;
        RECT 218.415 4.000 218.575 5.340 ;
        RECT 223.175 4.000 223.335 5.340 ;
        RECT 227.935 4.000 228.095 5.340 ;
        RECT 232.695 4.000 232.855 5.340 ;
        RECT 237.455 4.000 237.615 5.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 432.480 0.220 ;
        RECT 43.875 0.220 44.035 0.980 ;
        RECT 48.635 0.220 48.795 0.980 ;
        RECT 53.395 0.220 53.555 0.980 ;
        RECT 58.155 0.220 58.315 0.980 ;
        RECT 62.915 0.220 63.075 0.980 ;
        RECT 67.675 0.220 67.835 0.980 ;
        RECT 72.435 0.220 72.595 0.980 ;
        RECT 77.195 0.220 77.355 0.980 ;
        RECT 81.955 0.220 82.115 0.980 ;
        RECT 86.715 0.220 86.875 0.980 ;
        RECT 91.475 0.220 91.635 0.980 ;
        RECT 91.985 0.220 92.145 0.980 ;
        RECT 96.745 0.220 96.905 0.980 ;
        RECT 101.505 0.220 101.665 0.980 ;
        RECT 106.265 0.220 106.425 0.980 ;
        RECT 111.025 0.220 111.185 0.980 ;
        RECT 115.785 0.220 115.945 0.980 ;
        RECT 120.545 0.220 120.705 0.980 ;
        RECT 125.305 0.220 125.465 0.980 ;
        RECT 130.065 0.220 130.225 0.980 ;
        RECT 134.825 0.220 134.985 0.980 ;
        RECT 139.585 0.220 139.745 0.980 ;
        RECT 140.095 0.220 140.255 0.980 ;
        RECT 144.855 0.220 145.015 0.980 ;
        RECT 149.615 0.220 149.775 0.980 ;
        RECT 154.375 0.220 154.535 0.980 ;
        RECT 159.135 0.220 159.295 0.980 ;
        RECT 163.895 0.220 164.055 0.980 ;
        RECT 168.655 0.220 168.815 0.980 ;
        RECT 173.415 0.220 173.575 0.980 ;
        RECT 178.175 0.220 178.335 0.980 ;
        RECT 182.935 0.220 183.095 0.980 ;
        RECT 187.695 0.220 187.855 0.980 ;
        RECT 188.205 0.220 188.365 0.980 ;
        RECT 192.965 0.220 193.125 0.980 ;
        RECT 197.725 0.220 197.885 0.980 ;
        RECT 202.485 0.220 202.645 0.980 ;
        RECT 207.245 0.220 207.405 0.980 ;
        RECT 212.005 0.220 212.165 0.980 ;
        RECT 216.765 0.220 216.925 0.980 ;
        RECT 221.525 0.220 221.685 0.980 ;
        RECT 226.285 0.220 226.445 0.980 ;
        RECT 231.045 0.220 231.205 0.980 ;
        RECT 235.805 0.220 235.965 0.980 ;
        RECT 336.005 0.220 336.165 0.980 ;
        RECT 340.765 0.220 340.925 0.980 ;
        RECT 345.525 0.220 345.685 0.980 ;
        RECT 350.285 0.220 350.445 0.980 ;
        RECT 355.045 0.220 355.205 0.980 ;
        RECT 359.805 0.220 359.965 0.980 ;
        RECT 364.565 0.220 364.725 0.980 ;
        RECT 369.325 0.220 369.485 0.980 ;
        RECT 374.085 0.220 374.245 0.980 ;
        RECT 378.845 0.220 379.005 0.980 ;
        RECT 383.605 0.220 383.765 0.980 ;
        RECT 384.115 0.220 384.275 0.980 ;
        RECT 388.875 0.220 389.035 0.980 ;
        RECT 393.635 0.220 393.795 0.980 ;
        RECT 398.395 0.220 398.555 0.980 ;
        RECT 403.155 0.220 403.315 0.980 ;
        RECT 407.915 0.220 408.075 0.980 ;
        RECT 412.675 0.220 412.835 0.980 ;
        RECT 417.435 0.220 417.595 0.980 ;
        RECT 422.195 0.220 422.355 0.980 ;
        RECT 426.955 0.220 427.115 0.980 ;
        RECT 431.715 0.220 431.875 0.980 ;
        RECT 0.175 6.580 0.335 7.340 ;
        RECT 2.135 6.580 2.295 7.340 ;
        RECT 2.645 6.580 2.805 7.340 ;
        RECT 4.605 6.580 4.765 7.340 ;
        RECT 5.115 6.580 5.275 7.340 ;
        RECT 9.875 6.580 10.035 7.340 ;
        RECT 14.635 6.580 14.795 7.340 ;
        RECT 19.395 6.580 19.555 7.340 ;
        RECT 24.155 6.580 24.315 7.340 ;
        RECT 28.915 6.580 29.075 7.340 ;
        RECT 33.675 6.580 33.835 7.340 ;
        RECT 38.435 6.580 38.595 7.340 ;
        RECT 43.195 6.580 43.355 7.340 ;
        RECT 47.955 6.580 48.115 7.340 ;
        RECT 52.715 6.580 52.875 7.340 ;
        RECT 53.225 6.580 53.385 7.340 ;
        RECT 57.985 6.580 58.145 7.340 ;
        RECT 62.745 6.580 62.905 7.340 ;
        RECT 67.505 6.580 67.665 7.340 ;
        RECT 72.265 6.580 72.425 7.340 ;
        RECT 77.025 6.580 77.185 7.340 ;
        RECT 81.785 6.580 81.945 7.340 ;
        RECT 86.545 6.580 86.705 7.340 ;
        RECT 91.305 6.580 91.465 7.340 ;
        RECT 96.065 6.580 96.225 7.340 ;
        RECT 100.825 6.580 100.985 7.340 ;
        RECT 101.335 6.580 101.495 7.340 ;
        RECT 106.095 6.580 106.255 7.340 ;
        RECT 110.855 6.580 111.015 7.340 ;
        RECT 115.615 6.580 115.775 7.340 ;
        RECT 120.375 6.580 120.535 7.340 ;
        RECT 125.135 6.580 125.295 7.340 ;
        RECT 129.895 6.580 130.055 7.340 ;
        RECT 134.655 6.580 134.815 7.340 ;
        RECT 139.415 6.580 139.575 7.340 ;
        RECT 144.175 6.580 144.335 7.340 ;
        RECT 148.935 6.580 149.095 7.340 ;
        RECT 149.445 6.580 149.605 7.340 ;
        RECT 154.205 6.580 154.365 7.340 ;
        RECT 158.965 6.580 159.125 7.340 ;
        RECT 163.725 6.580 163.885 7.340 ;
        RECT 168.485 6.580 168.645 7.340 ;
        RECT 173.245 6.580 173.405 7.340 ;
        RECT 178.005 6.580 178.165 7.340 ;
        RECT 182.765 6.580 182.925 7.340 ;
        RECT 187.525 6.580 187.685 7.340 ;
        RECT 192.285 6.580 192.445 7.340 ;
        RECT 197.045 6.580 197.205 7.340 ;
        RECT 295.785 6.580 295.945 7.340 ;
        RECT 300.545 6.580 300.705 7.340 ;
        RECT 305.305 6.580 305.465 7.340 ;
        RECT 310.065 6.580 310.225 7.340 ;
        RECT 314.825 6.580 314.985 7.340 ;
        RECT 319.585 6.580 319.745 7.340 ;
        RECT 324.345 6.580 324.505 7.340 ;
        RECT 329.105 6.580 329.265 7.340 ;
        RECT 333.865 6.580 334.025 7.340 ;
        RECT 338.625 6.580 338.785 7.340 ;
        RECT 343.385 6.580 343.545 7.340 ;
        RECT 343.895 6.580 344.055 7.340 ;
        RECT 348.655 6.580 348.815 7.340 ;
        RECT 353.415 6.580 353.575 7.340 ;
        RECT 358.175 6.580 358.335 7.340 ;
        RECT 362.935 6.580 363.095 7.340 ;
        RECT 367.695 6.580 367.855 7.340 ;
        RECT 372.455 6.580 372.615 7.340 ;
        RECT 377.215 6.580 377.375 7.340 ;
        RECT 381.975 6.580 382.135 7.340 ;
        RECT 386.735 6.580 386.895 7.340 ;
        RECT 391.495 6.580 391.655 7.340 ;
        RECT 0.000 7.340 432.480 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 46.190 0.580 46.480 0.980 ;
      RECT 50.950 0.580 51.240 0.980 ;
      RECT 55.710 0.580 56.000 0.980 ;
      RECT 60.470 0.580 60.760 0.980 ;
      RECT 65.230 0.580 65.520 0.980 ;
      RECT 69.990 0.580 70.280 0.980 ;
      RECT 74.750 0.580 75.040 0.980 ;
      RECT 79.510 0.580 79.800 0.980 ;
      RECT 84.270 0.580 84.560 0.980 ;
      RECT 89.030 0.580 89.320 0.980 ;
      RECT 94.300 0.580 94.590 0.980 ;
      RECT 99.060 0.580 99.350 0.980 ;
      RECT 103.820 0.580 104.110 0.980 ;
      RECT 108.580 0.580 108.870 0.980 ;
      RECT 113.340 0.580 113.630 0.980 ;
      RECT 118.100 0.580 118.390 0.980 ;
      RECT 122.860 0.580 123.150 0.980 ;
      RECT 127.620 0.580 127.910 0.980 ;
      RECT 132.380 0.580 132.670 0.980 ;
      RECT 137.140 0.580 137.430 0.980 ;
      RECT 142.410 0.580 142.700 0.980 ;
      RECT 147.170 0.580 147.460 0.980 ;
      RECT 151.930 0.580 152.220 0.980 ;
      RECT 156.690 0.580 156.980 0.980 ;
      RECT 161.450 0.580 161.740 0.980 ;
      RECT 166.210 0.580 166.500 0.980 ;
      RECT 170.970 0.580 171.260 0.980 ;
      RECT 175.730 0.580 176.020 0.980 ;
      RECT 180.490 0.580 180.780 0.980 ;
      RECT 185.250 0.580 185.540 0.980 ;
      RECT 190.520 0.580 190.810 0.980 ;
      RECT 195.280 0.580 195.570 0.980 ;
      RECT 200.040 0.580 200.330 0.980 ;
      RECT 204.800 0.580 205.090 0.980 ;
      RECT 209.560 0.580 209.850 0.980 ;
      RECT 214.320 0.580 214.610 0.980 ;
      RECT 219.080 0.580 219.370 0.980 ;
      RECT 223.840 0.580 224.130 0.980 ;
      RECT 228.600 0.580 228.890 0.980 ;
      RECT 233.360 0.580 233.650 0.980 ;
      RECT 236.250 0.580 236.540 0.980 ;
      RECT 237.230 0.580 237.520 0.980 ;
      RECT 238.210 0.580 238.500 0.980 ;
      RECT 239.190 0.580 239.480 0.980 ;
      RECT 240.170 0.580 240.460 0.980 ;
      RECT 241.150 0.580 241.440 0.980 ;
      RECT 242.130 0.580 242.420 0.980 ;
      RECT 243.110 0.580 243.400 0.980 ;
      RECT 244.090 0.580 244.380 0.980 ;
      RECT 245.070 0.580 245.360 0.980 ;
      RECT 246.050 0.580 246.340 0.980 ;
      RECT 247.030 0.580 247.320 0.980 ;
      RECT 248.010 0.580 248.300 0.980 ;
      RECT 248.990 0.580 249.280 0.980 ;
      RECT 249.970 0.580 250.260 0.980 ;
      RECT 250.950 0.580 251.240 0.980 ;
      RECT 251.930 0.580 252.220 0.980 ;
      RECT 252.910 0.580 253.200 0.980 ;
      RECT 253.890 0.580 254.180 0.980 ;
      RECT 254.870 0.580 255.160 0.980 ;
      RECT 255.850 0.580 256.140 0.980 ;
      RECT 256.830 0.580 257.120 0.980 ;
      RECT 257.810 0.580 258.100 0.980 ;
      RECT 258.790 0.580 259.080 0.980 ;
      RECT 259.770 0.580 260.060 0.980 ;
      RECT 260.750 0.580 261.040 0.980 ;
      RECT 261.730 0.580 262.020 0.980 ;
      RECT 262.710 0.580 263.000 0.980 ;
      RECT 263.690 0.580 263.980 0.980 ;
      RECT 264.670 0.580 264.960 0.980 ;
      RECT 265.650 0.580 265.940 0.980 ;
      RECT 266.630 0.580 266.920 0.980 ;
      RECT 267.610 0.580 267.900 0.980 ;
      RECT 268.590 0.580 268.880 0.980 ;
      RECT 269.570 0.580 269.860 0.980 ;
      RECT 270.550 0.580 270.840 0.980 ;
      RECT 271.530 0.580 271.820 0.980 ;
      RECT 272.510 0.580 272.800 0.980 ;
      RECT 273.490 0.580 273.780 0.980 ;
      RECT 274.470 0.580 274.760 0.980 ;
      RECT 275.450 0.580 275.740 0.980 ;
      RECT 276.430 0.580 276.720 0.980 ;
      RECT 277.410 0.580 277.700 0.980 ;
      RECT 278.390 0.580 278.680 0.980 ;
      RECT 279.370 0.580 279.660 0.980 ;
      RECT 280.350 0.580 280.640 0.980 ;
      RECT 281.330 0.580 281.620 0.980 ;
      RECT 282.310 0.580 282.600 0.980 ;
      RECT 283.290 0.580 283.580 0.980 ;
      RECT 295.720 0.580 296.010 0.980 ;
      RECT 296.700 0.580 296.990 0.980 ;
      RECT 297.680 0.580 297.970 0.980 ;
      RECT 298.660 0.580 298.950 0.980 ;
      RECT 299.640 0.580 299.930 0.980 ;
      RECT 300.620 0.580 300.910 0.980 ;
      RECT 301.600 0.580 301.890 0.980 ;
      RECT 302.580 0.580 302.870 0.980 ;
      RECT 303.560 0.580 303.850 0.980 ;
      RECT 304.540 0.580 304.830 0.980 ;
      RECT 305.520 0.580 305.810 0.980 ;
      RECT 306.500 0.580 306.790 0.980 ;
      RECT 307.480 0.580 307.770 0.980 ;
      RECT 308.460 0.580 308.750 0.980 ;
      RECT 309.440 0.580 309.730 0.980 ;
      RECT 310.420 0.580 310.710 0.980 ;
      RECT 311.400 0.580 311.690 0.980 ;
      RECT 312.380 0.580 312.670 0.980 ;
      RECT 313.360 0.580 313.650 0.980 ;
      RECT 314.340 0.580 314.630 0.980 ;
      RECT 315.320 0.580 315.610 0.980 ;
      RECT 315.830 0.580 316.120 0.980 ;
      RECT 316.810 0.580 317.100 0.980 ;
      RECT 317.790 0.580 318.080 0.980 ;
      RECT 318.770 0.580 319.060 0.980 ;
      RECT 319.750 0.580 320.040 0.980 ;
      RECT 320.730 0.580 321.020 0.980 ;
      RECT 321.710 0.580 322.000 0.980 ;
      RECT 322.690 0.580 322.980 0.980 ;
      RECT 323.670 0.580 323.960 0.980 ;
      RECT 324.650 0.580 324.940 0.980 ;
      RECT 325.630 0.580 325.920 0.980 ;
      RECT 326.610 0.580 326.900 0.980 ;
      RECT 327.590 0.580 327.880 0.980 ;
      RECT 328.570 0.580 328.860 0.980 ;
      RECT 329.550 0.580 329.840 0.980 ;
      RECT 330.530 0.580 330.820 0.980 ;
      RECT 331.510 0.580 331.800 0.980 ;
      RECT 332.490 0.580 332.780 0.980 ;
      RECT 333.470 0.580 333.760 0.980 ;
      RECT 334.450 0.580 334.740 0.980 ;
      RECT 335.430 0.580 335.720 0.980 ;
      RECT 338.320 0.580 338.610 0.980 ;
      RECT 343.080 0.580 343.370 0.980 ;
      RECT 347.840 0.580 348.130 0.980 ;
      RECT 352.600 0.580 352.890 0.980 ;
      RECT 357.360 0.580 357.650 0.980 ;
      RECT 362.120 0.580 362.410 0.980 ;
      RECT 366.880 0.580 367.170 0.980 ;
      RECT 371.640 0.580 371.930 0.980 ;
      RECT 376.400 0.580 376.690 0.980 ;
      RECT 381.160 0.580 381.450 0.980 ;
      RECT 386.430 0.580 386.720 0.980 ;
      RECT 391.190 0.580 391.480 0.980 ;
      RECT 395.950 0.580 396.240 0.980 ;
      RECT 400.710 0.580 401.000 0.980 ;
      RECT 405.470 0.580 405.760 0.980 ;
      RECT 410.230 0.580 410.520 0.980 ;
      RECT 414.990 0.580 415.280 0.980 ;
      RECT 419.750 0.580 420.040 0.980 ;
      RECT 424.510 0.580 424.800 0.980 ;
      RECT 429.270 0.580 429.560 0.980 ;
      RECT 284.255 0.710 284.555 1.670 ;
      RECT 294.815 0.710 295.115 1.670 ;
      RECT 45.000 1.135 45.290 1.160 ;
      RECT 93.110 1.135 93.400 1.160 ;
      RECT 141.220 1.135 141.510 1.345 ;
      RECT 236.740 1.135 237.030 1.345 ;
      RECT 296.210 1.135 296.500 1.345 ;
      RECT 334.940 1.135 335.230 1.345 ;
      RECT 363.310 1.135 363.600 1.345 ;
      RECT 45.000 1.160 141.220 1.320 ;
      RECT 141.510 1.160 234.825 1.320 ;
      RECT 237.030 1.160 283.075 1.320 ;
      RECT 296.500 1.160 315.105 1.320 ;
      RECT 316.335 1.160 334.940 1.320 ;
      RECT 337.145 1.160 363.310 1.320 ;
      RECT 363.600 1.160 430.735 1.320 ;
      RECT 45.000 1.320 45.290 1.345 ;
      RECT 93.110 1.320 93.400 1.345 ;
      RECT 296.095 1.820 296.395 2.780 ;
      RECT 306.655 1.820 306.955 2.780 ;
      RECT 0.780 1.855 1.070 2.065 ;
      RECT 3.050 1.855 3.340 2.065 ;
      RECT 5.190 1.855 5.480 1.880 ;
      RECT 40.890 1.855 41.180 2.065 ;
      RECT 234.450 1.855 234.740 2.065 ;
      RECT 308.200 1.855 308.490 2.065 ;
      RECT 316.270 1.855 316.560 2.065 ;
      RECT 320.300 1.855 320.590 2.065 ;
      RECT 356.010 1.855 356.300 2.065 ;
      RECT 357.400 1.855 357.690 2.065 ;
      RECT 1.070 1.880 1.935 2.040 ;
      RECT 2.910 1.880 3.050 2.040 ;
      RECT 3.340 1.880 3.480 2.040 ;
      RECT 5.190 1.880 40.890 2.040 ;
      RECT 41.180 1.880 232.585 2.040 ;
      RECT 234.740 1.880 283.125 2.040 ;
      RECT 308.490 1.880 311.115 2.040 ;
      RECT 316.560 1.880 319.185 2.040 ;
      RECT 320.590 1.880 354.895 2.040 ;
      RECT 355.870 1.880 356.010 2.040 ;
      RECT 356.300 1.880 356.440 2.040 ;
      RECT 357.260 1.880 357.400 2.040 ;
      RECT 357.690 1.880 357.830 2.040 ;
      RECT 5.190 2.040 5.480 2.065 ;
      RECT 1.220 2.220 1.510 3.200 ;
      RECT 3.490 2.220 3.780 3.200 ;
      RECT 6.380 2.220 6.670 3.200 ;
      RECT 11.140 2.220 11.430 3.200 ;
      RECT 15.900 2.220 16.190 3.200 ;
      RECT 20.660 2.220 20.950 3.200 ;
      RECT 25.420 2.220 25.710 3.200 ;
      RECT 30.180 2.220 30.470 3.200 ;
      RECT 34.940 2.220 35.230 3.200 ;
      RECT 39.700 2.220 39.990 3.200 ;
      RECT 44.460 2.220 44.750 3.200 ;
      RECT 49.220 2.220 49.510 3.200 ;
      RECT 53.980 2.220 54.270 3.200 ;
      RECT 58.740 2.220 59.030 3.200 ;
      RECT 63.500 2.220 63.790 3.200 ;
      RECT 68.260 2.220 68.550 3.200 ;
      RECT 73.020 2.220 73.310 3.200 ;
      RECT 77.780 2.220 78.070 3.200 ;
      RECT 83.050 2.220 83.340 3.200 ;
      RECT 87.810 2.220 88.100 3.200 ;
      RECT 92.570 2.220 92.860 3.200 ;
      RECT 97.330 2.220 97.620 3.200 ;
      RECT 102.090 2.220 102.380 3.200 ;
      RECT 106.850 2.220 107.140 3.200 ;
      RECT 111.610 2.220 111.900 3.200 ;
      RECT 116.370 2.220 116.660 3.200 ;
      RECT 121.130 2.220 121.420 3.200 ;
      RECT 125.890 2.220 126.180 3.200 ;
      RECT 130.650 2.220 130.940 3.200 ;
      RECT 135.410 2.220 135.700 3.200 ;
      RECT 140.170 2.220 140.460 3.200 ;
      RECT 144.930 2.220 145.220 3.200 ;
      RECT 149.690 2.220 149.980 3.200 ;
      RECT 154.450 2.220 154.740 3.200 ;
      RECT 159.720 2.220 160.010 3.200 ;
      RECT 164.480 2.220 164.770 3.200 ;
      RECT 169.240 2.220 169.530 3.200 ;
      RECT 174.000 2.220 174.290 3.200 ;
      RECT 178.760 2.220 179.050 3.200 ;
      RECT 183.520 2.220 183.810 3.200 ;
      RECT 188.280 2.220 188.570 3.200 ;
      RECT 193.040 2.220 193.330 3.200 ;
      RECT 197.800 2.220 198.090 3.200 ;
      RECT 202.560 2.220 202.850 3.200 ;
      RECT 207.320 2.220 207.610 3.200 ;
      RECT 212.080 2.220 212.370 3.200 ;
      RECT 216.840 2.220 217.130 3.200 ;
      RECT 221.600 2.220 221.890 3.200 ;
      RECT 226.360 2.220 226.650 3.200 ;
      RECT 231.120 2.220 231.410 3.200 ;
      RECT 234.010 2.220 234.300 3.200 ;
      RECT 234.890 2.220 235.180 3.200 ;
      RECT 235.770 2.220 236.060 3.200 ;
      RECT 236.650 2.220 236.940 3.200 ;
      RECT 237.530 2.220 237.820 3.200 ;
      RECT 238.410 2.220 238.700 3.200 ;
      RECT 239.290 2.220 239.580 3.200 ;
      RECT 240.170 2.220 240.460 3.200 ;
      RECT 241.050 2.220 241.340 3.200 ;
      RECT 241.930 2.220 242.220 3.200 ;
      RECT 242.810 2.220 243.100 3.200 ;
      RECT 243.690 2.220 243.980 3.200 ;
      RECT 244.570 2.220 244.860 3.200 ;
      RECT 245.450 2.220 245.740 3.200 ;
      RECT 246.330 2.220 246.620 3.200 ;
      RECT 247.210 2.220 247.500 3.200 ;
      RECT 248.090 2.220 248.380 3.200 ;
      RECT 248.970 2.220 249.260 3.200 ;
      RECT 249.850 2.220 250.140 3.200 ;
      RECT 250.730 2.220 251.020 3.200 ;
      RECT 251.610 2.220 251.900 3.200 ;
      RECT 252.490 2.220 252.780 3.200 ;
      RECT 253.370 2.220 253.660 3.200 ;
      RECT 254.250 2.220 254.540 3.200 ;
      RECT 255.130 2.220 255.420 3.200 ;
      RECT 256.010 2.220 256.300 3.200 ;
      RECT 256.890 2.220 257.180 3.200 ;
      RECT 257.770 2.220 258.060 3.200 ;
      RECT 258.650 2.220 258.940 3.200 ;
      RECT 259.530 2.220 259.820 3.200 ;
      RECT 260.410 2.220 260.700 3.200 ;
      RECT 261.290 2.220 261.580 3.200 ;
      RECT 262.170 2.220 262.460 3.200 ;
      RECT 263.050 2.220 263.340 3.200 ;
      RECT 263.930 2.220 264.220 3.200 ;
      RECT 264.810 2.220 265.100 3.200 ;
      RECT 265.690 2.220 265.980 3.200 ;
      RECT 266.570 2.220 266.860 3.200 ;
      RECT 267.450 2.220 267.740 3.200 ;
      RECT 268.330 2.220 268.620 3.200 ;
      RECT 269.210 2.220 269.500 3.200 ;
      RECT 270.090 2.220 270.380 3.200 ;
      RECT 270.970 2.220 271.260 3.200 ;
      RECT 271.850 2.220 272.140 3.200 ;
      RECT 272.730 2.220 273.020 3.200 ;
      RECT 273.610 2.220 273.900 3.200 ;
      RECT 274.490 2.220 274.780 3.200 ;
      RECT 275.370 2.220 275.660 3.200 ;
      RECT 276.250 2.220 276.540 3.200 ;
      RECT 277.130 2.220 277.420 3.200 ;
      RECT 278.010 2.220 278.300 3.200 ;
      RECT 278.890 2.220 279.180 3.200 ;
      RECT 279.770 2.220 280.060 3.200 ;
      RECT 280.650 2.220 280.940 3.200 ;
      RECT 281.530 2.220 281.820 3.200 ;
      RECT 282.410 2.220 282.700 3.200 ;
      RECT 283.290 2.220 283.580 3.200 ;
      RECT 308.640 2.220 308.930 3.200 ;
      RECT 310.400 2.220 310.690 3.200 ;
      RECT 316.710 2.220 317.000 3.200 ;
      RECT 318.470 2.220 318.760 3.200 ;
      RECT 320.740 2.220 321.030 3.200 ;
      RECT 322.500 2.220 322.790 3.200 ;
      RECT 324.260 2.220 324.550 3.200 ;
      RECT 326.020 2.220 326.310 3.200 ;
      RECT 327.780 2.220 328.070 3.200 ;
      RECT 329.540 2.220 329.830 3.200 ;
      RECT 331.300 2.220 331.590 3.200 ;
      RECT 333.060 2.220 333.350 3.200 ;
      RECT 334.820 2.220 335.110 3.200 ;
      RECT 336.580 2.220 336.870 3.200 ;
      RECT 338.340 2.220 338.630 3.200 ;
      RECT 340.100 2.220 340.390 3.200 ;
      RECT 341.860 2.220 342.150 3.200 ;
      RECT 343.620 2.220 343.910 3.200 ;
      RECT 345.380 2.220 345.670 3.200 ;
      RECT 347.140 2.220 347.430 3.200 ;
      RECT 348.900 2.220 349.190 3.200 ;
      RECT 350.660 2.220 350.950 3.200 ;
      RECT 352.420 2.220 352.710 3.200 ;
      RECT 354.180 2.220 354.470 3.200 ;
      RECT 356.450 2.220 356.740 3.200 ;
      RECT 357.840 2.220 358.130 3.200 ;
      RECT 0.340 4.360 0.630 5.340 ;
      RECT 1.220 4.360 1.510 5.340 ;
      RECT 2.100 4.360 2.390 5.340 ;
      RECT 2.980 4.360 3.270 5.340 ;
      RECT 3.860 4.360 4.150 5.340 ;
      RECT 4.740 4.360 5.030 5.340 ;
      RECT 5.620 4.360 5.910 5.340 ;
      RECT 6.500 4.360 6.790 5.340 ;
      RECT 7.380 4.360 7.670 5.340 ;
      RECT 10.270 4.360 10.560 5.340 ;
      RECT 15.030 4.360 15.320 5.340 ;
      RECT 19.790 4.360 20.080 5.340 ;
      RECT 24.550 4.360 24.840 5.340 ;
      RECT 29.310 4.360 29.600 5.340 ;
      RECT 34.070 4.360 34.360 5.340 ;
      RECT 38.830 4.360 39.120 5.340 ;
      RECT 43.590 4.360 43.880 5.340 ;
      RECT 48.350 4.360 48.640 5.340 ;
      RECT 53.110 4.360 53.400 5.340 ;
      RECT 57.870 4.360 58.160 5.340 ;
      RECT 62.630 4.360 62.920 5.340 ;
      RECT 67.390 4.360 67.680 5.340 ;
      RECT 72.150 4.360 72.440 5.340 ;
      RECT 76.910 4.360 77.200 5.340 ;
      RECT 81.670 4.360 81.960 5.340 ;
      RECT 86.940 4.360 87.230 5.340 ;
      RECT 91.700 4.360 91.990 5.340 ;
      RECT 96.460 4.360 96.750 5.340 ;
      RECT 101.220 4.360 101.510 5.340 ;
      RECT 105.980 4.360 106.270 5.340 ;
      RECT 110.740 4.360 111.030 5.340 ;
      RECT 115.500 4.360 115.790 5.340 ;
      RECT 120.260 4.360 120.550 5.340 ;
      RECT 125.020 4.360 125.310 5.340 ;
      RECT 129.780 4.360 130.070 5.340 ;
      RECT 134.540 4.360 134.830 5.340 ;
      RECT 139.300 4.360 139.590 5.340 ;
      RECT 144.060 4.360 144.350 5.340 ;
      RECT 148.820 4.360 149.110 5.340 ;
      RECT 153.580 4.360 153.870 5.340 ;
      RECT 158.340 4.360 158.630 5.340 ;
      RECT 163.610 4.360 163.900 5.340 ;
      RECT 168.370 4.360 168.660 5.340 ;
      RECT 173.130 4.360 173.420 5.340 ;
      RECT 177.890 4.360 178.180 5.340 ;
      RECT 182.650 4.360 182.940 5.340 ;
      RECT 187.410 4.360 187.700 5.340 ;
      RECT 192.170 4.360 192.460 5.340 ;
      RECT 196.930 4.360 197.220 5.340 ;
      RECT 201.690 4.360 201.980 5.340 ;
      RECT 206.450 4.360 206.740 5.340 ;
      RECT 211.210 4.360 211.500 5.340 ;
      RECT 215.970 4.360 216.260 5.340 ;
      RECT 220.730 4.360 221.020 5.340 ;
      RECT 225.490 4.360 225.780 5.340 ;
      RECT 230.250 4.360 230.540 5.340 ;
      RECT 235.010 4.360 235.300 5.340 ;
      RECT 0.780 5.495 1.070 5.705 ;
      RECT 9.080 5.495 9.370 5.520 ;
      RECT 42.400 5.495 42.690 5.520 ;
      RECT 236.200 5.495 236.490 5.705 ;
      RECT 1.070 5.520 7.215 5.680 ;
      RECT 9.080 5.520 236.200 5.680 ;
      RECT 9.080 5.680 9.370 5.705 ;
      RECT 42.400 5.680 42.690 5.705 ;
      RECT 240.975 5.890 241.275 6.850 ;
      RECT 261.535 5.890 261.835 6.850 ;
      RECT 262.615 5.890 262.915 6.850 ;
      RECT 283.175 5.890 284.555 6.850 ;
      RECT 294.815 5.890 295.115 6.850 ;
      RECT 0.600 6.215 0.890 6.425 ;
      RECT 3.070 6.215 3.360 6.425 ;
      RECT 6.240 6.215 6.530 6.240 ;
      RECT 44.320 6.215 44.610 6.240 ;
      RECT 54.350 6.215 54.640 6.240 ;
      RECT 176.750 6.215 177.040 6.425 ;
      RECT 197.980 6.215 198.270 6.425 ;
      RECT 364.060 6.215 364.350 6.425 ;
      RECT 0.890 6.240 1.855 6.400 ;
      RECT 3.360 6.240 4.325 6.400 ;
      RECT 6.240 6.240 176.750 6.400 ;
      RECT 177.040 6.240 196.065 6.400 ;
      RECT 198.270 6.240 216.875 6.400 ;
      RECT 296.925 6.240 364.060 6.400 ;
      RECT 364.350 6.240 390.515 6.400 ;
      RECT 6.240 6.400 6.530 6.425 ;
      RECT 44.320 6.400 44.610 6.425 ;
      RECT 54.350 6.400 54.640 6.425 ;
      RECT 1.090 6.580 1.380 6.980 ;
      RECT 3.560 6.580 3.850 6.980 ;
      RECT 7.430 6.580 7.720 6.980 ;
      RECT 12.190 6.580 12.480 6.980 ;
      RECT 16.950 6.580 17.240 6.980 ;
      RECT 21.710 6.580 22.000 6.980 ;
      RECT 26.470 6.580 26.760 6.980 ;
      RECT 31.230 6.580 31.520 6.980 ;
      RECT 35.990 6.580 36.280 6.980 ;
      RECT 40.750 6.580 41.040 6.980 ;
      RECT 45.510 6.580 45.800 6.980 ;
      RECT 50.270 6.580 50.560 6.980 ;
      RECT 55.540 6.580 55.830 6.980 ;
      RECT 60.300 6.580 60.590 6.980 ;
      RECT 65.060 6.580 65.350 6.980 ;
      RECT 69.820 6.580 70.110 6.980 ;
      RECT 74.580 6.580 74.870 6.980 ;
      RECT 79.340 6.580 79.630 6.980 ;
      RECT 84.100 6.580 84.390 6.980 ;
      RECT 88.860 6.580 89.150 6.980 ;
      RECT 93.620 6.580 93.910 6.980 ;
      RECT 98.380 6.580 98.670 6.980 ;
      RECT 103.650 6.580 103.940 6.980 ;
      RECT 108.410 6.580 108.700 6.980 ;
      RECT 113.170 6.580 113.460 6.980 ;
      RECT 117.930 6.580 118.220 6.980 ;
      RECT 122.690 6.580 122.980 6.980 ;
      RECT 127.450 6.580 127.740 6.980 ;
      RECT 132.210 6.580 132.500 6.980 ;
      RECT 136.970 6.580 137.260 6.980 ;
      RECT 141.730 6.580 142.020 6.980 ;
      RECT 146.490 6.580 146.780 6.980 ;
      RECT 151.760 6.580 152.050 6.980 ;
      RECT 156.520 6.580 156.810 6.980 ;
      RECT 161.280 6.580 161.570 6.980 ;
      RECT 166.040 6.580 166.330 6.980 ;
      RECT 170.800 6.580 171.090 6.980 ;
      RECT 175.560 6.580 175.850 6.980 ;
      RECT 180.320 6.580 180.610 6.980 ;
      RECT 185.080 6.580 185.370 6.980 ;
      RECT 189.840 6.580 190.130 6.980 ;
      RECT 194.600 6.580 194.890 6.980 ;
      RECT 197.490 6.580 197.780 6.980 ;
      RECT 198.470 6.580 198.760 6.980 ;
      RECT 199.450 6.580 199.740 6.980 ;
      RECT 200.430 6.580 200.720 6.980 ;
      RECT 201.410 6.580 201.700 6.980 ;
      RECT 202.390 6.580 202.680 6.980 ;
      RECT 203.370 6.580 203.660 6.980 ;
      RECT 204.350 6.580 204.640 6.980 ;
      RECT 205.330 6.580 205.620 6.980 ;
      RECT 206.310 6.580 206.600 6.980 ;
      RECT 207.290 6.580 207.580 6.980 ;
      RECT 208.270 6.580 208.560 6.980 ;
      RECT 209.250 6.580 209.540 6.980 ;
      RECT 210.230 6.580 210.520 6.980 ;
      RECT 211.210 6.580 211.500 6.980 ;
      RECT 212.190 6.580 212.480 6.980 ;
      RECT 213.170 6.580 213.460 6.980 ;
      RECT 214.150 6.580 214.440 6.980 ;
      RECT 215.130 6.580 215.420 6.980 ;
      RECT 216.110 6.580 216.400 6.980 ;
      RECT 217.090 6.580 217.380 6.980 ;
      RECT 298.100 6.580 298.390 6.980 ;
      RECT 302.860 6.580 303.150 6.980 ;
      RECT 307.620 6.580 307.910 6.980 ;
      RECT 312.380 6.580 312.670 6.980 ;
      RECT 317.140 6.580 317.430 6.980 ;
      RECT 321.900 6.580 322.190 6.980 ;
      RECT 326.660 6.580 326.950 6.980 ;
      RECT 331.420 6.580 331.710 6.980 ;
      RECT 336.180 6.580 336.470 6.980 ;
      RECT 340.940 6.580 341.230 6.980 ;
      RECT 346.210 6.580 346.500 6.980 ;
      RECT 350.970 6.580 351.260 6.980 ;
      RECT 355.730 6.580 356.020 6.980 ;
      RECT 360.490 6.580 360.780 6.980 ;
      RECT 365.250 6.580 365.540 6.980 ;
      RECT 370.010 6.580 370.300 6.980 ;
      RECT 374.770 6.580 375.060 6.980 ;
      RECT 379.530 6.580 379.820 6.980 ;
      RECT 384.290 6.580 384.580 6.980 ;
      RECT 389.050 6.580 389.340 6.980 ;
    LAYER Metal2 ;
      RECT 295.765 0.110 338.365 0.310 ;
      RECT 338.365 0.110 338.565 0.600 ;
      RECT 295.765 0.310 295.965 0.830 ;
      RECT 297.725 0.310 297.925 0.830 ;
      RECT 299.685 0.310 299.885 0.830 ;
      RECT 301.645 0.310 301.845 0.830 ;
      RECT 303.605 0.310 303.805 0.830 ;
      RECT 305.565 0.310 305.765 0.830 ;
      RECT 307.525 0.310 307.725 0.830 ;
      RECT 309.485 0.310 309.685 0.830 ;
      RECT 311.445 0.310 311.645 0.830 ;
      RECT 313.405 0.310 313.605 0.830 ;
      RECT 315.365 0.310 315.565 0.830 ;
      RECT 315.875 0.310 316.075 0.830 ;
      RECT 317.835 0.310 318.035 0.830 ;
      RECT 319.795 0.310 319.995 0.830 ;
      RECT 321.755 0.310 321.955 0.830 ;
      RECT 323.715 0.310 323.915 0.830 ;
      RECT 325.675 0.310 325.875 0.830 ;
      RECT 327.635 0.310 327.835 0.830 ;
      RECT 329.595 0.310 329.795 0.830 ;
      RECT 331.555 0.310 331.755 0.830 ;
      RECT 333.515 0.310 333.715 0.830 ;
      RECT 335.475 0.310 335.675 0.830 ;
      RECT 46.190 0.600 185.540 0.860 ;
      RECT 190.520 0.600 233.650 0.860 ;
      RECT 338.320 0.600 381.450 0.860 ;
      RECT 386.430 0.600 429.560 0.860 ;
      RECT 236.785 0.665 236.985 1.140 ;
      RECT 296.255 0.665 296.455 1.385 ;
      RECT 334.985 0.665 335.185 1.385 ;
      RECT 237.275 0.730 237.475 1.140 ;
      RECT 239.235 0.730 239.435 1.140 ;
      RECT 241.195 0.730 241.395 1.140 ;
      RECT 243.155 0.730 243.355 1.140 ;
      RECT 245.115 0.730 245.315 1.140 ;
      RECT 247.075 0.730 247.275 1.140 ;
      RECT 249.035 0.730 249.235 1.140 ;
      RECT 250.995 0.730 251.195 1.140 ;
      RECT 252.955 0.730 253.155 1.140 ;
      RECT 254.915 0.730 255.115 1.140 ;
      RECT 256.875 0.730 257.075 1.140 ;
      RECT 258.835 0.730 259.035 1.140 ;
      RECT 260.795 0.730 260.995 1.140 ;
      RECT 262.755 0.730 262.955 1.140 ;
      RECT 264.715 0.730 264.915 1.140 ;
      RECT 266.675 0.730 266.875 1.140 ;
      RECT 268.635 0.730 268.835 1.140 ;
      RECT 270.595 0.730 270.795 1.140 ;
      RECT 272.555 0.730 272.755 1.140 ;
      RECT 274.515 0.730 274.715 1.140 ;
      RECT 276.475 0.730 276.675 1.140 ;
      RECT 278.435 0.730 278.635 1.140 ;
      RECT 280.395 0.730 280.595 1.140 ;
      RECT 282.355 0.730 282.555 1.340 ;
      RECT 296.745 0.730 296.945 1.140 ;
      RECT 298.705 0.730 298.905 1.140 ;
      RECT 300.665 0.730 300.865 1.140 ;
      RECT 302.625 0.730 302.825 1.140 ;
      RECT 304.585 0.730 304.785 1.140 ;
      RECT 306.545 0.730 306.745 1.140 ;
      RECT 308.505 0.730 308.705 1.140 ;
      RECT 310.465 0.730 310.665 1.140 ;
      RECT 312.425 0.730 312.625 1.140 ;
      RECT 314.385 0.730 314.585 1.340 ;
      RECT 316.855 0.730 317.055 1.140 ;
      RECT 318.815 0.730 319.015 1.140 ;
      RECT 320.775 0.730 320.975 1.140 ;
      RECT 322.735 0.730 322.935 1.140 ;
      RECT 324.695 0.730 324.895 1.140 ;
      RECT 326.655 0.730 326.855 1.140 ;
      RECT 328.615 0.730 328.815 1.140 ;
      RECT 330.575 0.730 330.775 1.140 ;
      RECT 332.535 0.730 332.735 1.140 ;
      RECT 334.495 0.730 334.695 1.340 ;
      RECT 294.865 0.755 295.065 1.185 ;
      RECT 46.235 0.860 46.435 1.340 ;
      RECT 94.345 0.860 94.545 1.340 ;
      RECT 142.455 0.860 142.655 1.340 ;
      RECT 233.405 0.860 233.605 1.860 ;
      RECT 410.275 0.860 410.475 5.090 ;
      RECT 45.000 1.140 46.235 1.340 ;
      RECT 93.110 1.140 94.345 1.340 ;
      RECT 141.220 1.140 142.455 1.340 ;
      RECT 236.785 1.140 236.985 1.385 ;
      RECT 236.985 1.140 282.355 1.340 ;
      RECT 296.745 1.140 314.385 1.340 ;
      RECT 316.855 1.140 334.495 1.340 ;
      RECT 363.280 1.140 364.005 1.340 ;
      RECT 294.865 1.185 296.255 1.385 ;
      RECT 363.730 1.340 363.930 5.500 ;
      RECT 294.865 1.385 295.065 6.805 ;
      RECT 234.495 1.815 234.695 1.860 ;
      RECT 0.335 1.860 2.395 2.060 ;
      RECT 2.605 1.860 3.785 2.060 ;
      RECT 4.975 1.860 5.695 2.060 ;
      RECT 40.890 1.860 42.145 2.060 ;
      RECT 233.405 1.860 282.455 2.060 ;
      RECT 282.455 1.860 282.655 2.470 ;
      RECT 307.755 1.860 319.645 2.060 ;
      RECT 319.855 1.860 355.355 2.060 ;
      RECT 355.565 1.860 358.135 2.060 ;
      RECT 2.705 2.060 2.905 3.180 ;
      RECT 5.235 2.060 5.435 3.180 ;
      RECT 234.495 2.060 234.695 2.535 ;
      RECT 234.935 2.060 235.135 2.470 ;
      RECT 236.695 2.060 236.895 2.470 ;
      RECT 238.455 2.060 238.655 2.470 ;
      RECT 240.215 2.060 240.415 2.470 ;
      RECT 241.975 2.060 242.175 2.470 ;
      RECT 243.735 2.060 243.935 2.470 ;
      RECT 245.495 2.060 245.695 2.470 ;
      RECT 247.255 2.060 247.455 2.470 ;
      RECT 249.015 2.060 249.215 2.470 ;
      RECT 250.775 2.060 250.975 2.470 ;
      RECT 252.535 2.060 252.735 2.470 ;
      RECT 254.295 2.060 254.495 2.470 ;
      RECT 256.055 2.060 256.255 2.470 ;
      RECT 257.815 2.060 258.015 2.470 ;
      RECT 259.575 2.060 259.775 2.470 ;
      RECT 261.335 2.060 261.535 2.470 ;
      RECT 263.095 2.060 263.295 2.470 ;
      RECT 264.855 2.060 265.055 2.470 ;
      RECT 266.615 2.060 266.815 2.470 ;
      RECT 268.375 2.060 268.575 2.470 ;
      RECT 270.135 2.060 270.335 2.470 ;
      RECT 271.895 2.060 272.095 2.470 ;
      RECT 273.655 2.060 273.855 2.470 ;
      RECT 275.415 2.060 275.615 2.470 ;
      RECT 277.175 2.060 277.375 2.470 ;
      RECT 278.935 2.060 279.135 2.470 ;
      RECT 280.695 2.060 280.895 2.470 ;
      RECT 316.755 2.060 316.955 2.920 ;
      RECT 296.055 2.110 296.435 2.490 ;
      RECT 306.615 2.110 306.995 2.490 ;
      RECT 1.085 2.920 2.705 3.180 ;
      RECT 3.225 2.920 5.235 3.180 ;
      RECT 6.380 2.920 154.740 3.180 ;
      RECT 159.720 2.920 231.410 3.180 ;
      RECT 308.640 2.920 310.690 3.180 ;
      RECT 316.710 2.920 318.760 3.180 ;
      RECT 320.740 2.920 356.745 3.180 ;
      RECT 357.575 2.920 358.135 3.180 ;
      RECT 234.055 2.950 234.255 3.390 ;
      RECT 235.815 2.950 236.015 3.390 ;
      RECT 237.575 2.950 237.775 3.390 ;
      RECT 239.335 2.950 239.535 3.390 ;
      RECT 241.095 2.950 241.295 3.390 ;
      RECT 242.855 2.950 243.055 3.390 ;
      RECT 244.615 2.950 244.815 3.390 ;
      RECT 246.375 2.950 246.575 3.390 ;
      RECT 248.135 2.950 248.335 3.390 ;
      RECT 249.895 2.950 250.095 3.390 ;
      RECT 251.655 2.950 251.855 3.390 ;
      RECT 253.415 2.950 253.615 3.390 ;
      RECT 255.175 2.950 255.375 3.390 ;
      RECT 256.935 2.950 257.135 3.390 ;
      RECT 258.695 2.950 258.895 3.390 ;
      RECT 260.455 2.950 260.655 3.390 ;
      RECT 262.215 2.950 262.415 3.390 ;
      RECT 263.975 2.950 264.175 3.390 ;
      RECT 265.735 2.950 265.935 3.390 ;
      RECT 267.495 2.950 267.695 3.390 ;
      RECT 269.255 2.950 269.455 3.390 ;
      RECT 271.015 2.950 271.215 3.390 ;
      RECT 272.775 2.950 272.975 3.390 ;
      RECT 274.535 2.950 274.735 3.390 ;
      RECT 276.295 2.950 276.495 3.390 ;
      RECT 278.055 2.950 278.255 3.390 ;
      RECT 279.815 2.950 280.015 3.390 ;
      RECT 281.575 2.950 281.775 3.390 ;
      RECT 283.335 2.950 283.535 3.390 ;
      RECT 338.385 3.180 338.585 5.335 ;
      RECT 234.055 3.390 283.585 3.590 ;
      RECT 0.385 3.970 10.315 4.170 ;
      RECT 10.315 3.970 10.515 4.380 ;
      RECT 0.385 4.170 0.585 4.610 ;
      RECT 2.145 4.170 2.345 4.610 ;
      RECT 3.905 4.170 4.105 4.610 ;
      RECT 5.665 4.170 5.865 4.610 ;
      RECT 7.425 4.170 7.625 4.610 ;
      RECT 10.270 4.380 235.300 4.640 ;
      RECT 0.825 5.025 1.025 6.220 ;
      RECT 127.495 5.045 127.695 5.090 ;
      RECT 321.945 5.045 322.145 5.090 ;
      RECT 1.265 5.090 1.465 5.500 ;
      RECT 3.025 5.090 3.225 5.500 ;
      RECT 4.785 5.090 4.985 5.500 ;
      RECT 6.545 5.090 6.745 5.500 ;
      RECT 127.450 5.090 127.740 5.290 ;
      RECT 321.900 5.090 322.190 5.290 ;
      RECT 338.340 5.090 338.385 5.290 ;
      RECT 338.585 5.090 338.630 5.290 ;
      RECT 410.230 5.090 410.520 5.290 ;
      RECT 127.495 5.290 127.695 6.700 ;
      RECT 321.945 5.290 322.145 6.700 ;
      RECT 410.275 5.290 410.475 5.335 ;
      RECT 174.415 5.455 174.615 5.500 ;
      RECT 1.265 5.500 9.370 5.700 ;
      RECT 41.855 5.500 42.690 5.700 ;
      RECT 174.370 5.500 174.660 5.700 ;
      RECT 236.200 5.500 262.665 5.700 ;
      RECT 262.665 5.500 262.865 6.205 ;
      RECT 363.685 5.500 363.975 5.700 ;
      RECT 174.415 5.700 174.615 6.220 ;
      RECT 363.730 5.700 363.930 6.220 ;
      RECT 261.585 6.085 261.785 6.805 ;
      RECT 198.025 6.175 198.225 6.435 ;
      RECT 0.105 6.220 4.835 6.420 ;
      RECT 6.240 6.220 7.475 6.420 ;
      RECT 7.475 6.220 7.675 6.700 ;
      RECT 44.320 6.220 45.290 6.420 ;
      RECT 54.350 6.220 55.585 6.420 ;
      RECT 55.585 6.220 55.785 6.700 ;
      RECT 174.370 6.220 177.040 6.420 ;
      RECT 198.515 6.220 241.270 6.420 ;
      RECT 363.655 6.220 364.380 6.420 ;
      RECT 198.515 6.420 198.715 6.830 ;
      RECT 200.475 6.420 200.675 6.830 ;
      RECT 202.435 6.420 202.635 6.830 ;
      RECT 204.395 6.420 204.595 6.830 ;
      RECT 206.355 6.420 206.555 6.830 ;
      RECT 208.315 6.420 208.515 6.830 ;
      RECT 210.275 6.420 210.475 6.830 ;
      RECT 212.235 6.420 212.435 6.830 ;
      RECT 214.195 6.420 214.395 6.830 ;
      RECT 216.155 6.420 216.355 6.830 ;
      RECT 197.980 6.435 198.270 6.635 ;
      RECT 198.025 6.635 198.225 6.895 ;
      RECT 0.955 6.700 1.515 6.960 ;
      RECT 3.425 6.700 98.670 6.960 ;
      RECT 103.650 6.700 194.890 6.960 ;
      RECT 298.100 6.700 389.340 6.960 ;
      RECT 197.535 6.730 197.735 7.250 ;
      RECT 199.495 6.730 199.695 7.250 ;
      RECT 201.455 6.730 201.655 7.250 ;
      RECT 203.415 6.730 203.615 7.250 ;
      RECT 205.375 6.730 205.575 7.250 ;
      RECT 207.335 6.730 207.535 7.250 ;
      RECT 209.295 6.730 209.495 7.250 ;
      RECT 211.255 6.730 211.455 7.250 ;
      RECT 213.215 6.730 213.415 7.250 ;
      RECT 215.175 6.730 215.375 7.250 ;
      RECT 217.135 6.730 217.335 7.450 ;
      RECT 98.425 6.960 98.625 7.250 ;
      RECT 98.425 7.250 217.135 7.450 ;
    LAYER Metal3 ;
      RECT 334.985 0.880 335.185 3.195 ;
      RECT 237.275 1.095 237.475 2.950 ;
      RECT 310.445 1.095 310.645 3.195 ;
      RECT 318.515 1.095 318.715 3.195 ;
      RECT 261.585 1.100 261.785 6.375 ;
      RECT 261.785 1.100 284.545 1.300 ;
      RECT 42.815 1.140 45.290 1.340 ;
      RECT 2.060 1.260 2.260 6.465 ;
      RECT 41.900 1.260 42.100 5.745 ;
      RECT 45.045 1.340 45.245 6.465 ;
      RECT 356.750 1.385 356.950 2.105 ;
      RECT 1.200 1.495 1.400 6.975 ;
      RECT 280.695 1.815 280.895 2.745 ;
      RECT 321.225 1.815 321.425 2.875 ;
      RECT 296.055 2.110 296.435 2.490 ;
      RECT 306.615 2.110 306.995 2.490 ;
      RECT 328.105 2.370 328.305 3.090 ;
      RECT 286.610 2.410 286.990 2.790 ;
      RECT 357.885 2.475 358.085 3.195 ;
      RECT 285.650 2.860 286.030 3.240 ;
      RECT 59.105 2.905 59.305 4.655 ;
      RECT 231.120 2.950 237.520 3.150 ;
      RECT 283.340 3.345 283.540 6.505 ;
      RECT 127.405 5.000 127.785 5.380 ;
      RECT 297.650 5.000 298.030 5.380 ;
      RECT 321.855 5.000 322.235 5.380 ;
      RECT 338.295 5.000 338.675 5.380 ;
      RECT 410.185 5.000 410.565 5.380 ;
      RECT 174.325 5.410 174.705 5.790 ;
      RECT 363.640 5.410 364.020 5.790 ;
      RECT 197.935 6.345 198.315 6.725 ;
    LAYER Metal4 ;
      RECT 1.155 1.540 356.995 1.740 ;
      RECT 306.615 2.110 306.995 2.490 ;
      RECT 296.100 2.200 296.390 2.400 ;
      RECT 328.105 2.370 328.305 3.090 ;
      RECT 296.145 2.400 296.345 5.090 ;
      RECT 280.650 2.500 286.945 2.700 ;
      RECT 310.400 2.630 328.105 2.830 ;
      RECT 328.305 2.630 358.130 2.830 ;
      RECT 237.230 2.950 285.985 3.150 ;
      RECT 127.450 5.090 410.520 5.290 ;
      RECT 174.370 5.500 363.975 5.700 ;
      RECT 1.155 6.435 198.270 6.635 ;
    LAYER Metal5 ;
      RECT 276.205 0.180 327.405 7.380 ;
      RECT 327.705 2.230 328.705 4.230 ;
    LAYER TopMetal1 ;
      RECT 277.235 1.260 328.835 6.300 ;
  END
END oms_bias

END LIBRARY
