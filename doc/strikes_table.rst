.. table:: The model at each corner's lock point

   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | Corner  | N, band | vctrl (V) | C2 (pF) | C_node (fF) | C1 (pF) | R (kohm) | tau (ns) | K_v (GHz/V) | zeta*wn (1/us) | I_cp (uA) | Phase left by 0.1 pC (ps) | Correction of 1 % (ps) | Largest charge (pC) |
   +=========+=========+===========+=========+=============+=========+==========+==========+=============+================+===========+===========================+========================+=====================+
   | tt      | 18, 2   | 0.6233    | 2.007   | 85.4        | 32.02   | 9.09     | 17.8     | 0.558       | 6.55           | 49.5      | 497                       | 681                    | 0.14                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | ss_hot  | 20, 6   | 0.4738    | 2.207   | 90.6        | 35.23   | 10.19    | 22.0     | 0.378       | 5.24           | 58.0      | 339                       | 1048                   | 0.31                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | ff_cold | 16, 1   | 0.4954    | 1.806   | 82.9        | 28.82   | 8.11     | 14.4     | 0.664       | 7.10           | 44.9      | 593                       | 506                    | 0.09                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+


.. table:: Strikes at tt, start in lock made at 7b10481, positive / negative charge

   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)     | Model (%)        | Recovery (ns) | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+================+==================+===============+================+==================+
   | vctrl        | 0.05   | 22.4 / -22.4    | 23.9 / -23.9      | 1.57 / 1.52    | 1.46 / 1.50      | 8.8 / 11.2    | 7.3 / 7.7      |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.10   | 44.7 / -44.8    | 47.8 / -47.8      | 3.29 / 3.02    | 2.88 / 3.05      | 20.8 / 20.4   | 21.1 / 21.5    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.20   | 89.5 / -89.7    | 95.6 / -95.6      | 6.32 / 6.52    | 5.60 / 6.30      | 112.9 / 113.8 | 36.4 / 36.9    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.30   | 134.4 / -134.7  | 143.4 / -143.4    | 9.30 / 9.98    | 8.16 / 9.76      | 153.0 / 136.0 | 46.7 / 47.3    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.50   | 224.5 / -224.9  | 239.0 / -239.0    | 14.50 / 18.43  | 12.91 / 17.40    | 176.3 / 175.9 | 63.0 / 63.7    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.05   | 1.2 / -2.3      | <= 23.9 / -23.9   | 0.35 / 0.31    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 7.3 / 7.7   | 2 / -2           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.10   | 2.8 / -3.8      | <= 47.8 / -47.8   | 0.40 / 0.35    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 21.1 / 21.5 | 3 / -3           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.20   | 5.7 / -6.3      | <= 95.6 / -95.6   | 0.57 / 0.74    | <= 5.60 / 6.30   | 0.0 / 0.0     | <= 36.4 / 36.9 | 6 / -6           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.30   | 8.1 / -8.9      | <= 143.4 / -143.4 | 0.62 / 0.63    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 46.7 / 47.3 | 9 / -9           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.50   | 13.1 / -13.9    | <= 239.0 / -239.0 | 0.88 / 0.93    | <= 12.91 / 17.40 | 0.0 / 0.0     | <= 63.0 / 63.7 | 16 / -16         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.05   | -0.6 / -0.7     | <= 23.9 / -23.9   | 0.26 / 0.26    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 7.3 / 7.7   | 144 / -353       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.10   | 1.0 / -1.2      | <= 47.8 / -47.8   | 0.26 / 0.28    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 21.1 / 21.5 | 248 / -1064      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.20   | 1.5 / -2.3      | <= 95.6 / -95.6   | 0.26 / 0.28    | <= 5.60 / 6.30   | 0.0 / 0.0     | <= 36.4 / 36.9 | 399 / -2706      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.30   | 1.9 / -3.5      | <= 143.4 / -143.4 | 0.26 / 0.26    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 46.7 / 47.3 | 502 / -4427      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.50   | 2.5 / -5.8      | <= 239.0 / -239.0 | 0.29 / 0.36    | <= 12.91 / 17.40 | 0.0 / 0.0     | <= 63.0 / 63.7 | 665 / -7556      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.05   | -0.6 / -0.9     | <= 23.9 / -23.9   | 0.26 / 0.26    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 7.3 / 7.7   | 467 / -139       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.10   | 0.8 / -1.9      | <= 47.8 / -47.8   | 0.26 / 0.30    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 21.1 / 21.5 | 1353 / -236      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.20   | 1.6 / -3.2      | <= 95.6 / -95.6   | 0.26 / 0.30    | <= 5.60 / 6.30   | 0.0 / 0.0     | <= 36.4 / 36.9 | 3335 / -457      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.30   | 2.1 / -3.9      | <= 143.4 / -143.4 | 0.26 / 0.26    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 46.7 / 47.3 | 4759 / -610      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.50   | 2.6 / -5.7      | <= 239.0 / -239.0 | 0.26 / 0.37    | <= 12.91 / 17.40 | 0.0 / 0.0     | <= 63.0 / 63.7 | 6277 / -909      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.05   | -0.6 / -0.9     | <= 23.9 / -23.9   | 0.26 / 0.26    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 7.3 / 7.7   | 59 / -86         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.10   | 0.9 / -1.9      | <= 47.8 / -47.8   | 0.26 / 0.30    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 21.1 / 21.5 | 107 / -230       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.20   | 1.4 / -3.3      | <= 95.6 / -95.6   | 0.26 / 0.29    | <= 5.60 / 6.30   | 0.0 / 0.0     | <= 36.4 / 36.9 | 182 / -536       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.30   | 1.7 / -4.0      | <= 143.4 / -143.4 | 0.26 / 0.27    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 46.7 / 47.3 | 241 / -701       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.50   | 2.3 / -5.2      | <= 239.0 / -239.0 | 0.26 / 0.35    | <= 12.91 / 17.40 | 0.0 / 0.0     | <= 63.0 / 63.7 | 335 / -1007      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.05   | -0.6 / -0.8     | n/a               | 0.27 / 0.26    | n/a              | 0.0 / 0.0     | n/a            | 29 / -28         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.10   | -1.2 / -1.1     | n/a               | 0.29 / 0.27    | n/a              | 0.0 / 0.0     | n/a            | 60 / -54         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.6 / -1.9     | n/a               | 0.31 / 0.33    | n/a              | 0.0 / 0.0     | n/a            | 132 / -105       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.30   | 3.5 / -2.7      | n/a               | 0.41 / 0.36    | n/a              | 0.0 / 0.0     | n/a            | 243 / -154       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.50   | -6.3 / -4.3     | n/a               | 0.45 / 0.47    | n/a              | 0.0 / 0.0     | n/a            | 584 / -242       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.05   | -3.0 / 2.9      | n/a               | 7.91 / 8.72    | n/a              | 1.0 / 1.2     | n/a            | 19 / -21         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.10   | -5.4 / 5.7      | n/a               | 14.34 / 18.75  | n/a              | 2.0 / 1.3     | n/a            | 36 / -46         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.20   | -9.7 / 12.2     | n/a               | 23.84 / 40.96  | n/a              | 1.9 / 1.6     | n/a            | 65 / -124        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.30   | -13.7 / 20.0    | n/a               | 30.09 / 66.71  | n/a              | 1.8 / 56.0    | n/a            | 90 / -296        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.50   | -20.6 / 31.8    | n/a               | 37.80 / 107.36 | n/a              | 56.3 / 95.8   | n/a            | 132 / -777       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.05   | 1.2 / -1.3      | n/a               | 3.83 / 3.42    | n/a              | 1.2 / 1.1     | n/a            | 21 / -17         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.10   | 2.4 / -1.9      | n/a               | 8.55 / 5.90    | n/a              | 2.3 / 1.1     | n/a            | 42 / -33         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.20   | 5.5 / -3.0      | n/a               | 20.96 / 9.44   | n/a              | 2.4 / 2.1     | n/a            | 92 / -64         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.30   | 10.4 / -3.8     | n/a               | 37.35 / 11.84  | n/a              | 2.6 / 1.0     | n/a            | 167 / -92        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.50   | 20.1 / -4.8     | n/a               | 68.88 / 14.62  | n/a              | 56.0 / 1.0    | n/a            | 470 / -143       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+


.. table:: Strikes at ss_hot, start in lock made at 7b10481, positive / negative charge

   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)     | Model (%)      | Recovery (ns) | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+================+================+===============+================+==================+
   | vctrl        | 0.05   | 20.6 / -20.6    | 21.8 / -21.8      | 1.08 / 0.88    | 0.82 / 0.83    | 3.0 / 0.0     | 0.0 / 0.0      |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.10   | 41.1 / -41.2    | 43.5 / -43.5      | 2.00 / 1.79    | 1.62 / 1.67    | 10.8 / 12.1   | 11.5 / 12.0    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.20   | 82.3 / -82.4    | 87.0 / -87.0      | 3.95 / 3.81    | 3.19 / 3.40    | 30.4 / 32.5   | 28.7 / 29.2    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.30   | 123.5 / -123.7  | 130.6 / -130.6    | 5.58 / 5.65    | 4.70 / 5.19    | 133.5 / 113.6 | 39.6 / 40.1    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.50   | 206.1 / -206.5  | 217.6 / -217.6    | 8.41 / 9.63    | 7.60 / 8.96    | 174.5 / 158.6 | 55.0 / 55.6    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.05   | 1.1 / -1.7      | <= 21.8 / -21.8   | 0.36 / 0.36    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 1 / -1           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.10   | 2.4 / -2.7      | <= 43.5 / -43.5   | 0.36 / 0.36    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 11.5 / 12.0 | 3 / -3           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.20   | 4.8 / -5.2      | <= 87.0 / -87.0   | 0.38 / 0.38    | <= 3.19 / 3.40 | 0.0 / 0.0     | <= 28.7 / 29.2 | 6 / -6           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.30   | 7.2 / -7.7      | <= 130.6 / -130.6 | 0.45 / 0.48    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 39.6 / 40.1 | 8 / -8           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.50   | 11.7 / -12.3    | <= 217.6 / -217.6 | 0.59 / 0.68    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 55.0 / 55.6 | 14 / -14         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.05   | -0.8 / -0.8     | <= 21.8 / -21.8   | 0.37 / 0.36    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 154 / -382       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.10   | 0.9 / -0.9      | <= 43.5 / -43.5   | 0.37 / 0.36    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 11.5 / 12.0 | 261 / -1155      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.20   | 1.4 / -1.8      | <= 87.0 / -87.0   | 0.37 / 0.36    | <= 3.19 / 3.40 | 0.0 / 0.0     | <= 28.7 / 29.2 | 402 / -2987      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.30   | 1.7 / -2.8      | <= 130.6 / -130.6 | 0.37 / 0.36    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 39.6 / 40.1 | 511 / -4817      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.50   | 2.3 / -4.6      | <= 217.6 / -217.6 | 0.37 / 0.35    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 55.0 / 55.6 | 691 / -7717      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.05   | -0.8 / -0.8     | <= 21.8 / -21.8   | 0.36 / 0.36    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 302 / -134       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.10   | 0.8 / -1.5      | <= 43.5 / -43.5   | 0.36 / 0.36    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 11.5 / 12.0 | 1020 / -221      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.20   | 1.4 / -2.5      | <= 87.0 / -87.0   | 0.36 / 0.36    | <= 3.19 / 3.40 | 0.0 / 0.0     | <= 28.7 / 29.2 | 2841 / -371      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.30   | 2.0 / -3.1      | <= 130.6 / -130.6 | 0.36 / 0.36    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 39.6 / 40.1 | 4406 / -521      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.50   | 2.5 / -5.7      | <= 217.6 / -217.6 | 0.36 / 0.36    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 55.0 / 55.6 | 6032 / -813      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.05   | -0.8 / -0.8     | <= 21.8 / -21.8   | 0.36 / 0.37    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 60 / -80         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.10   | 0.8 / -1.6      | <= 43.5 / -43.5   | 0.36 / 0.37    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 11.5 / 12.0 | 110 / -197       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.20   | 1.3 / -2.7      | <= 87.0 / -87.0   | 0.36 / 0.37    | <= 3.19 / 3.40 | 0.0 / 0.0     | <= 28.7 / 29.2 | 190 / -415       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.30   | 1.6 / -3.3      | <= 130.6 / -130.6 | 0.36 / 0.36    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 39.6 / 40.1 | 256 / -583       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.50   | 2.1 / -4.8      | <= 217.6 / -217.6 | 0.36 / 0.36    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 55.0 / 55.6 | 360 / -887       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.05   | -0.7 / -0.9     | n/a               | 0.37 / 0.36    | n/a            | 0.0 / 0.0     | n/a            | 30 / -29         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.10   | 1.1 / -1.1      | n/a               | 0.37 / 0.36    | n/a            | 0.0 / 0.0     | n/a            | 62 / -57         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.2 / -2.1     | n/a               | 0.38 / 0.35    | n/a            | 0.0 / 0.0     | n/a            | 132 / -111       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.30   | -2.9 / -3.2     | n/a               | 0.39 / 0.34    | n/a            | 0.0 / 0.0     | n/a            | 218 / -162       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.50   | 5.8 / -5.2      | n/a               | 0.40 / 0.34    | n/a            | 0.0 / 0.0     | n/a            | 516 / -255       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.05   | -3.2 / 2.5      | n/a               | 5.15 / 6.12    | n/a            | 1.9 / 2.1     | n/a            | 20 / -23         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.10   | -5.4 / 5.2      | n/a               | 8.68 / 14.64   | n/a            | 1.9 / 2.1     | n/a            | 39 / -48         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.20   | -9.0 / 11.7     | n/a               | 13.61 / 36.65  | n/a            | 1.7 / 1.4     | n/a            | 72 / -115        |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.30   | -12.1 / 19.1    | n/a               | 17.53 / 59.70  | n/a            | 1.6 / 1.6     | n/a            | 101 / -236       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.50   | -17.2 / 32.8    | n/a               | 28.50 / 100.44 | n/a            | 1.5 / 93.3    | n/a            | 151 / -673       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.05   | 0.5 / -1.1      | n/a               | 2.34 / 2.46    | n/a            | 2.0 / 2.0     | n/a            | 21 / -20         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.10   | 1.0 / -1.5      | n/a               | 5.96 / 4.08    | n/a            | 2.0 / 2.0     | n/a            | 43 / -38         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.20   | 2.6 / -2.2      | n/a               | 15.92 / 6.46   | n/a            | 2.1 / 1.9     | n/a            | 94 / -71         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.30   | 5.4 / -2.8      | n/a               | 30.48 / 7.80   | n/a            | 2.2 / 1.9     | n/a            | 162 / -102       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.50   | 15.4 / -3.7     | n/a               | 62.28 / 9.39   | n/a            | 2.5 / 0.9     | n/a            | 413 / -158       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+


.. table:: Strikes at ff_cold, start in lock made at 7b10481, positive / negative charge

   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)     | Model (%)        | Recovery (ns) | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+================+==================+===============+================+==================+
   | vctrl        | 0.05   | 24.6 / -24.6    | 26.5 / -26.5      | 2.49 / 2.36    | 2.15 / 2.25      | 11.1 / 11.4   | 12.2 / 12.5    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.10   | 49.1 / -49.2    | 52.9 / -52.9      | 4.56 / 4.93    | 4.21 / 4.60      | 20.8 / 92.8   | 23.9 / 24.3    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.20   | 98.3 / -98.4    | 105.8 / -105.8    | 8.76 / 9.99    | 8.08 / 9.64      | 113.3 / 115.5 | 37.8 / 38.2    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.30   | 147.7 / -147.6  | 158.8 / -158.8    | 12.54 / 14.82  | 11.65 / 15.19    | 152.2 / 152.8 | 48.2 / 48.8    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.50   | 246.5 / -245.9  | 264.6 / -264.6    | 17.82 / 20.32  | 18.02 / 28.16    | 173.5 / 175.3 | 68.3 / 69.5    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.05   | 1.9 / -2.8      | <= 26.5 / -26.5   | 0.32 / 0.40    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 12.2 / 12.5 | 2 / -2           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.10   | 3.9 / -4.3      | <= 52.9 / -52.9   | 0.41 / 0.55    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 23.9 / 24.3 | 3 / -3           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.20   | 6.7 / -7.2      | <= 105.8 / -105.8 | 0.56 / 0.65    | <= 8.08 / 9.64   | 0.0 / 0.0     | <= 37.8 / 38.2 | 7 / -7           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.30   | 9.5 / -10.0     | <= 158.8 / -158.8 | 0.76 / 0.84    | <= 11.65 / 15.19 | 0.0 / 0.0     | <= 48.2 / 48.8 | 10 / -10         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.50   | 15.1 / -15.7    | <= 264.6 / -264.6 | 1.24 / 1.37    | <= 18.02 / 28.16 | 70.7 / 253.1  | <= 68.3 / 69.5 | 17 / -17         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.05   | -0.8 / -0.8     | <= 26.5 / -26.5   | 0.23 / 0.20    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 12.2 / 12.5 | 140 / -479       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.10   | 1.2 / -1.2      | <= 52.9 / -52.9   | 0.23 / 0.19    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 23.9 / 24.3 | 233 / -1332      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.20   | 1.8 / -2.3      | <= 105.8 / -105.8 | 0.23 / 0.20    | <= 8.08 / 9.64   | 0.0 / 0.0     | <= 37.8 / 38.2 | 375 / -3151      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.30   | 2.3 / -3.6      | <= 158.8 / -158.8 | 0.23 / 0.19    | <= 11.65 / 15.19 | 0.0 / 0.0     | <= 48.2 / 48.8 | 489 / -4905      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.50   | 2.9 / -6.2      | <= 264.6 / -264.6 | 0.23 / 0.23    | <= 18.02 / 28.16 | 0.0 / 0.0     | <= 68.3 / 69.5 | 645 / -7959      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.05   | -0.8 / -1.1     | <= 26.5 / -26.5   | 0.23 / 0.22    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 12.2 / 12.5 | 166 / -115       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.10   | 1.1 / -2.1      | <= 52.9 / -52.9   | 0.23 / 0.20    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 23.9 / 24.3 | 649 / -250       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.20   | 1.8 / -3.3      | <= 105.8 / -105.8 | 0.26 / 0.18    | <= 8.08 / 9.64   | 0.0 / 0.0     | <= 37.8 / 38.2 | 2233 / -477      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.30   | 2.4 / -3.9      | <= 158.8 / -158.8 | 0.29 / 0.20    | <= 11.65 / 15.19 | 0.0 / 0.0     | <= 48.2 / 48.8 | 3798 / -621      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.50   | 3.1 / -9.2      | <= 264.6 / -264.6 | 0.31 / 0.69    | <= 18.02 / 28.16 | 0.0 / 0.0     | <= 68.3 / 69.5 | 5371 / -922      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.05   | -0.8 / -1.1     | <= 26.5 / -26.5   | 0.23 / 0.23    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 12.2 / 12.5 | 58 / -87         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.10   | 1.1 / -2.1      | <= 52.9 / -52.9   | 0.23 / 0.17    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 23.9 / 24.3 | 104 / -240       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.20   | 1.6 / -3.4      | <= 105.8 / -105.8 | 0.22 / 0.18    | <= 8.08 / 9.64   | 0.0 / 0.0     | <= 37.8 / 38.2 | 176 / -495       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.30   | 2.0 / -4.1      | <= 158.8 / -158.8 | 0.22 / 0.20    | <= 11.65 / 15.19 | 0.0 / 0.0     | <= 48.2 / 48.8 | 233 / -644       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.50   | 2.6 / -7.6      | <= 264.6 / -264.6 | 0.24 / 0.46    | <= 18.02 / 28.16 | 0.0 / 0.0     | <= 68.3 / 69.5 | 323 / -956       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.05   | -0.9 / -1.1     | n/a               | 0.16 / 0.27    | n/a              | 0.0 / 0.0     | n/a            | 28 / -27         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.10   | -1.5 / -1.5     | n/a               | 0.31 / 0.31    | n/a              | 0.0 / 0.0     | n/a            | 58 / -52         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.9 / 2.3      | n/a               | 0.35 / 0.38    | n/a              | 0.0 / 0.0     | n/a            | 133 / -101       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.30   | 6.2 / 3.2       | n/a               | 0.56 / 0.43    | n/a              | 0.0 / 0.0     | n/a            | 275 / -148       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.50   | -17.0 / 4.5     | n/a               | 1.59 / 0.51    | n/a              | 12.6 / 0.0    | n/a            | 621 / -234       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.05   | -4.2 / 3.1      | n/a               | 10.07 / 10.12  | n/a              | 1.1 / 1.4     | n/a            | 17 / -20         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.10   | -7.2 / 6.5      | n/a               | 18.54 / 21.16  | n/a              | 2.2 / 1.5     | n/a            | 32 / -45         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.20   | -12.8 / 13.2    | n/a               | 32.06 / 43.18  | n/a              | 32.2 / 52.8   | n/a            | 59 / -132        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.30   | -17.7 / 20.0    | n/a               | 40.17 / 65.91  | n/a              | 54.7 / 72.8   | n/a            | 83 / -328        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.50   | -25.8 / 33.7    | n/a               | 48.85 / 111.02 | n/a              | 74.8 / 94.0   | n/a            | 122 / -829       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.05   | -1.4 / -2.0     | n/a               | 3.36 / 3.61    | n/a              | 1.3 / 1.2     | n/a            | 19 / -16         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.10   | 2.1 / -3.1      | n/a               | 6.78 / 6.56    | n/a              | 1.4 / 1.2     | n/a            | 39 / -32         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.20   | 3.6 / -4.9      | n/a               | 14.04 / 11.73  | n/a              | 2.7 / 2.4     | n/a            | 87 / -60         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.30   | 1.9 / -6.4      | n/a               | 16.54 / 15.47  | n/a              | 2.6 / 2.3     | n/a            | 166 / -85        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.50   | 9.4 / -8.4      | n/a               | 42.81 / 20.35  | n/a              | 2.9 / 2.2     | n/a            | 478 / -130       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+

