.. table:: The model at each corner's lock point

   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | Corner  | N, band | vctrl (V) | C2 (pF) | C_node (fF) | C1 (pF) | R (kohm) | tau (ns) | K_v (GHz/V) | zeta*wn (1/us) | I_cp (uA) | Phase left by 0.1 pC (ps) | Correction of 1 % (ps) | Largest charge (pC) |
   +=========+=========+===========+=========+=============+=========+==========+==========+=============+================+===========+===========================+========================+=====================+
   | tt      | 18, 2   | 0.6233    | 2.007   | 85.4        | 32.02   | 9.99     | 19.6     | 0.558       | 7.20           | 49.5      | 546                       | 682                    | 0.12                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | ss_hot  | 20, 6   | 0.4738    | 2.208   | 90.6        | 35.23   | 11.20    | 24.2     | 0.378       | 5.76           | 58.0      | 373                       | 1048                   | 0.28                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | ff_cold | 16, 1   | 0.4954    | 1.807   | 82.9        | 28.82   | 8.91     | 15.8     | 0.664       | 7.81           | 44.9      | 652                       | 506                    | 0.08                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+


.. table:: Strikes at tt, start in lock made at 457b51a, positive / negative charge

   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)     | Model (%)        | Recovery (ns) | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+================+==================+===============+================+==================+
   | vctrl        | 0.05   | 22.4 / -22.5    | 23.9 / -23.9      | 1.59 / 1.61    | 1.46 / 1.50      | 8.8 / 11.2    | 8.0 / 8.4      |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.10   | 44.9 / -45.0    | 47.8 / -47.8      | 3.31 / 3.05    | 2.88 / 3.05      | 23.0 / 22.6   | 23.1 / 23.6    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.20   | 89.8 / -90.0    | 95.6 / -95.6      | 6.43 / 6.63    | 5.59 / 6.30      | 116.3 / 113.8 | 39.7 / 40.2    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.30   | 134.9 / -135.2  | 143.4 / -143.4    | 9.58 / 10.00   | 8.16 / 9.76      | 153.1 / 138.2 | 50.6 / 51.2    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.50   | 225.3 / -225.7  | 239.0 / -239.0    | 14.66 / 18.58  | 12.90 / 17.39    | 174.2 / 173.6 | 67.3 / 68.0    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.05   | 1.2 / -2.2      | <= 23.9 / -23.9   | 0.35 / 0.38    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 8.0 / 8.4   | 2 / -2           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.10   | 2.8 / -3.7      | <= 47.8 / -47.8   | 0.40 / 0.39    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 23.1 / 23.6 | 3 / -3           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.20   | 5.6 / -6.2      | <= 95.6 / -95.6   | 0.55 / 0.60    | <= 5.59 / 6.30   | 0.0 / 0.0     | <= 39.7 / 40.2 | 6 / -6           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.30   | 7.9 / -8.7      | <= 143.4 / -143.4 | 0.62 / 0.66    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 50.6 / 51.2 | 9 / -9           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.50   | 12.8 / -13.6    | <= 239.0 / -239.0 | 0.82 / 0.91    | <= 12.90 / 17.39 | 0.0 / 0.0     | <= 67.3 / 68.0 | 16 / -16         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.05   | 0.6 / -0.7      | <= 23.9 / -23.9   | 0.35 / 0.34    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 8.0 / 8.4   | 144 / -353       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.10   | 1.0 / -1.2      | <= 47.8 / -47.8   | 0.35 / 0.34    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 23.1 / 23.6 | 248 / -1065      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.20   | 1.6 / -2.3      | <= 95.6 / -95.6   | 0.36 / 0.35    | <= 5.59 / 6.30   | 0.0 / 0.0     | <= 39.7 / 40.2 | 399 / -2706      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.30   | 1.9 / -3.5      | <= 143.4 / -143.4 | 0.36 / 0.33    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 50.6 / 51.2 | 502 / -4428      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.50   | 2.5 / -5.8      | <= 239.0 / -239.0 | 0.37 / 0.38    | <= 12.90 / 17.39 | 0.0 / 0.0     | <= 67.3 / 68.0 | 665 / -7556      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.05   | -0.6 / -0.9     | <= 23.9 / -23.9   | 0.35 / 0.34    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 8.0 / 8.4   | 467 / -139       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.10   | 0.9 / -1.9      | <= 47.8 / -47.8   | 0.35 / 0.34    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 23.1 / 23.6 | 1353 / -236      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.20   | 1.6 / -3.2      | <= 95.6 / -95.6   | 0.35 / 0.34    | <= 5.59 / 6.30   | 0.0 / 0.0     | <= 39.7 / 40.2 | 3335 / -457      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.30   | 2.1 / -3.9      | <= 143.4 / -143.4 | 0.35 / 0.33    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 50.6 / 51.2 | 4759 / -610      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.50   | 2.7 / -5.7      | <= 239.0 / -239.0 | 0.36 / 0.39    | <= 12.90 / 17.39 | 0.0 / 0.0     | <= 67.3 / 68.0 | 6277 / -909      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.05   | -0.6 / -0.9     | <= 23.9 / -23.9   | 0.35 / 0.34    | <= 1.46 / 1.50   | 0.0 / 0.0     | <= 8.0 / 8.4   | 59 / -86         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.10   | 0.9 / -1.9      | <= 47.8 / -47.8   | 0.35 / 0.34    | <= 2.88 / 3.05   | 0.0 / 0.0     | <= 23.1 / 23.6 | 107 / -230       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.20   | 1.4 / -3.3      | <= 95.6 / -95.6   | 0.36 / 0.33    | <= 5.59 / 6.30   | 0.0 / 0.0     | <= 39.7 / 40.2 | 182 / -536       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.30   | 1.8 / -4.0      | <= 143.4 / -143.4 | 0.36 / 0.32    | <= 8.16 / 9.76   | 0.0 / 0.0     | <= 50.6 / 51.2 | 241 / -701       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.50   | 2.3 / -5.2      | <= 239.0 / -239.0 | 0.37 / 0.36    | <= 12.90 / 17.39 | 0.0 / 0.0     | <= 67.3 / 68.0 | 335 / -1007      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.05   | -0.6 / -0.8     | n/a               | 0.35 / 0.34    | n/a              | 0.0 / 0.0     | n/a            | 29 / -28         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.10   | -1.2 / -1.1     | n/a               | 0.35 / 0.34    | n/a              | 0.0 / 0.0     | n/a            | 60 / -54         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.6 / -1.9     | n/a               | 0.36 / 0.33    | n/a              | 0.0 / 0.0     | n/a            | 132 / -105       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.30   | -3.4 / -2.7     | n/a               | 0.43 / 0.41    | n/a              | 0.0 / 0.0     | n/a            | 243 / -154       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.50   | -6.4 / -4.3     | n/a               | 0.45 / 0.39    | n/a              | 0.0 / 0.0     | n/a            | 584 / -242       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.05   | -3.1 / 3.0      | n/a               | 8.04 / 8.48    | n/a              | 1.0 / 1.2     | n/a            | 19 / -21         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.10   | -5.5 / 5.8      | n/a               | 14.44 / 18.45  | n/a              | 2.0 / 1.3     | n/a            | 36 / -46         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.20   | -9.9 / 12.4     | n/a               | 23.91 / 40.58  | n/a              | 1.9 / 1.6     | n/a            | 65 / -124        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.30   | -14.0 / 20.3    | n/a               | 30.16 / 66.25  | n/a              | 1.8 / 56.0    | n/a            | 90 / -296        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.50   | -21.1 / 32.4    | n/a               | 37.84 / 106.93 | n/a              | 56.3 / 93.5   | n/a            | 132 / -777       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.05   | 1.2 / -1.3      | n/a               | 3.64 / 3.62    | n/a              | 1.2 / 1.1     | n/a            | 21 / -17         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.10   | 2.5 / -2.0      | n/a               | 8.39 / 6.08    | n/a              | 2.3 / 1.1     | n/a            | 42 / -33         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.20   | 5.7 / -3.1      | n/a               | 20.82 / 9.67   | n/a              | 2.4 / 2.1     | n/a            | 93 / -64         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.30   | 10.6 / -3.9     | n/a               | 37.24 / 12.13  | n/a              | 2.6 / 1.0     | n/a            | 167 / -92        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.50   | 20.6 / -4.9     | n/a               | 68.74 / 14.79  | n/a              | 56.0 / 1.0    | n/a            | 470 / -143       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+


.. table:: Strikes at ss_hot, start in lock made at 457b51a, positive / negative charge

   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)     | Model (%)      | Recovery (ns) | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+================+================+===============+================+==================+
   | vctrl        | 0.05   | 20.6 / -20.7    | 21.8 / -21.8      | 1.09 / 0.90    | 0.82 / 0.83    | 3.0 / 0.0     | 0.0 / 0.0      |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.10   | 41.3 / -41.3    | 43.5 / -43.5      | 2.06 / 1.81    | 1.62 / 1.67    | 10.8 / 12.1   | 12.6 / 13.1    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.20   | 82.6 / -82.7    | 87.0 / -87.0      | 3.94 / 3.77    | 3.18 / 3.40    | 30.4 / 32.5   | 31.4 / 31.9    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.30   | 123.9 / -124.1  | 130.5 / -130.5    | 5.55 / 5.69    | 4.70 / 5.19    | 134.5 / 133.5 | 43.2 / 43.8    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vctrl        | 0.50   | 206.8 / -207.1  | 217.6 / -217.6    | 8.44 / 9.68    | 7.60 / 8.96    | 174.5 / 178.4 | 59.7 / 60.4    |                  |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.05   | 1.1 / -1.6      | <= 21.8 / -21.8   | 0.35 / 0.35    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 1 / -1           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.10   | 2.3 / -2.6      | <= 43.5 / -43.5   | 0.35 / 0.35    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 12.6 / 13.1 | 3 / -3           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.20   | 4.7 / -5.0      | <= 87.0 / -87.0   | 0.36 / 0.41    | <= 3.18 / 3.40 | 0.0 / 0.0     | <= 31.4 / 31.9 | 6 / -6           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.30   | 7.0 / -7.5      | <= 130.5 / -130.5 | 0.45 / 0.52    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 43.2 / 43.8 | 8 / -8           |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | c1           | 0.50   | 11.4 / -12.0    | <= 217.6 / -217.6 | 0.56 / 0.66    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 59.7 / 60.4 | 14 / -14         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.05   | -0.7 / -0.7     | <= 21.8 / -21.8   | 0.35 / 0.35    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 154 / -382       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.10   | 0.9 / -0.9      | <= 43.5 / -43.5   | 0.35 / 0.34    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 12.6 / 13.1 | 261 / -1155      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.20   | 1.4 / -1.8      | <= 87.0 / -87.0   | 0.35 / 0.34    | <= 3.18 / 3.40 | 0.0 / 0.0     | <= 31.4 / 31.9 | 402 / -2987      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.30   | 1.7 / -2.8      | <= 130.5 / -130.5 | 0.35 / 0.34    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 43.2 / 43.8 | 511 / -4817      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | up_source    | 0.50   | 2.3 / -4.6      | <= 217.6 / -217.6 | 0.35 / 0.34    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 59.7 / 60.4 | 691 / -7717      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.05   | -0.7 / -0.7     | <= 21.8 / -21.8   | 0.35 / 0.35    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 302 / -134       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.10   | 0.8 / -1.5      | <= 43.5 / -43.5   | 0.35 / 0.35    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 12.6 / 13.1 | 1020 / -221      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.20   | 1.4 / -2.5      | <= 87.0 / -87.0   | 0.35 / 0.35    | <= 3.18 / 3.40 | 0.0 / 0.0     | <= 31.4 / 31.9 | 2841 / -371      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.30   | 2.0 / -3.1      | <= 130.5 / -130.5 | 0.35 / 0.35    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 43.2 / 43.8 | 4406 / -521      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | down_source  | 0.50   | 2.5 / -5.7      | <= 217.6 / -217.6 | 0.35 / 0.34    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 59.7 / 60.4 | 6032 / -813      |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.05   | -0.7 / -0.7     | <= 21.8 / -21.8   | 0.35 / 0.35    | <= 0.82 / 0.83 | 0.0 / 0.0     | <= 0.0 / 0.0   | 60 / -80         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.10   | 0.8 / -1.6      | <= 43.5 / -43.5   | 0.35 / 0.35    | <= 1.62 / 1.67 | 0.0 / 0.0     | <= 12.6 / 13.1 | 110 / -197       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.20   | 1.3 / -2.7      | <= 87.0 / -87.0   | 0.35 / 0.35    | <= 3.18 / 3.40 | 0.0 / 0.0     | <= 31.4 / 31.9 | 190 / -415       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.30   | 1.6 / -3.3      | <= 130.5 / -130.5 | 0.35 / 0.35    | <= 4.70 / 5.19 | 0.0 / 0.0     | <= 43.2 / 43.8 | 256 / -583       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | idle         | 0.50   | 2.2 / -4.8      | <= 217.6 / -217.6 | 0.34 / 0.35    | <= 7.60 / 8.96 | 0.0 / 0.0     | <= 59.7 / 60.4 | 360 / -887       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.05   | -0.7 / -0.9     | n/a               | 0.35 / 0.34    | n/a            | 0.0 / 0.0     | n/a            | 30 / -29         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.10   | 1.1 / -1.1      | n/a               | 0.35 / 0.34    | n/a            | 0.0 / 0.0     | n/a            | 62 / -57         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.2 / -2.2     | n/a               | 0.36 / 0.33    | n/a            | 0.0 / 0.0     | n/a            | 132 / -111       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.30   | -2.9 / -3.2     | n/a               | 0.36 / 0.32    | n/a            | 0.0 / 0.0     | n/a            | 218 / -162       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | icp_ref      | 0.50   | 5.7 / -5.2      | n/a               | 0.38 / 0.38    | n/a            | 0.0 / 0.0     | n/a            | 516 / -255       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.05   | -3.3 / 2.6      | n/a               | 5.14 / 6.12    | n/a            | 1.9 / 2.1     | n/a            | 20 / -23         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.10   | -5.6 / 5.3      | n/a               | 8.62 / 14.64   | n/a            | 1.8 / 2.1     | n/a            | 39 / -48         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.20   | -9.3 / 12.0     | n/a               | 13.52 / 36.71  | n/a            | 1.7 / 1.4     | n/a            | 72 / -115        |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.30   | -12.4 / 19.7    | n/a               | 17.69 / 59.88  | n/a            | 1.6 / 1.6     | n/a            | 101 / -236       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_tail     | 0.50   | -17.6 / 33.9    | n/a               | 28.73 / 100.67 | n/a            | 1.5 / 96.3    | n/a            | 151 / -673       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.05   | 0.5 / -1.1      | n/a               | 2.33 / 2.44    | n/a            | 2.0 / 1.0     | n/a            | 21 / -20         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.10   | 1.1 / -1.5      | n/a               | 6.00 / 4.09    | n/a            | 2.0 / 1.9     | n/a            | 43 / -37         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.20   | 2.7 / -2.3      | n/a               | 15.99 / 6.42   | n/a            | 2.1 / 1.9     | n/a            | 94 / -71         |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.30   | 5.6 / -2.9      | n/a               | 30.64 / 7.76   | n/a            | 2.2 / 1.9     | n/a            | 162 / -102       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+
   | vco_starve_p | 0.50   | 16.0 / -3.8     | n/a               | 62.51 / 9.35   | n/a            | 2.5 / 0.9     | n/a            | 413 / -158       |
   +--------------+--------+-----------------+-------------------+----------------+----------------+---------------+----------------+------------------+


.. table:: Strikes at ff_cold, start in lock made at 457b51a, positive / negative charge

   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)     | Model (%)        | Recovery (ns) | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+================+==================+===============+================+==================+
   | vctrl        | 0.05   | 24.7 / -24.7    | 26.5 / -26.5      | 2.48 / 2.34    | 2.15 / 2.25      | 11.1 / 11.4   | 13.3 / 13.7    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.10   | 49.4 / -49.4    | 52.9 / -52.9      | 4.54 / 4.86    | 4.21 / 4.60      | 22.0 / 92.8   | 26.1 / 26.5    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.20   | 98.8 / -98.8    | 105.8 / -105.8    | 8.79 / 10.14   | 8.08 / 9.63      | 115.9 / 132.8 | 41.0 / 41.5    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.30   | 148.3 / -148.2  | 158.8 / -158.8    | 12.58 / 14.86  | 11.65 / 15.18    | 135.9 / 152.8 | 51.8 / 52.4    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.50   | 247.5 / -246.9  | 264.6 / -264.6    | 17.92 / 20.30  | 18.01 / 28.16    | 159.7 / 159.1 | 70.9 / 71.9    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.05   | 1.8 / -2.8      | <= 26.5 / -26.5   | 0.30 / 0.34    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 13.3 / 13.7 | 2 / -2           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.10   | 3.9 / -4.1      | <= 52.9 / -52.9   | 0.38 / 0.51    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 26.1 / 26.5 | 3 / -3           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.20   | 6.6 / -7.0      | <= 105.8 / -105.8 | 0.55 / 0.68    | <= 8.08 / 9.63   | 0.0 / 0.0     | <= 41.0 / 41.5 | 7 / -7           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.30   | 9.3 / -9.8      | <= 158.8 / -158.8 | 0.75 / 0.82    | <= 11.65 / 15.18 | 0.0 / 0.0     | <= 51.8 / 52.4 | 10 / -10         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | c1           | 0.50   | 14.8 / -15.5    | <= 264.6 / -264.6 | 1.22 / 1.33    | <= 18.01 / 28.16 | 70.7 / 233.1  | <= 70.9 / 71.9 | 17 / -17         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.05   | -0.9 / -0.9     | <= 26.5 / -26.5   | 0.23 / 0.21    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 13.3 / 13.7 | 140 / -479       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.10   | 1.2 / -1.2      | <= 52.9 / -52.9   | 0.23 / 0.19    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 26.1 / 26.5 | 233 / -1332      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.20   | 1.8 / -2.3      | <= 105.8 / -105.8 | 0.23 / 0.19    | <= 8.08 / 9.63   | 0.0 / 0.0     | <= 41.0 / 41.5 | 375 / -3151      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.30   | 2.3 / -3.6      | <= 158.8 / -158.8 | 0.21 / 0.19    | <= 11.65 / 15.18 | 0.0 / 0.0     | <= 51.8 / 52.4 | 489 / -4905      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.50   | 2.9 / -6.2      | <= 264.6 / -264.6 | 0.21 / 0.24    | <= 18.01 / 28.16 | 0.0 / 0.0     | <= 70.9 / 71.9 | 645 / -7959      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.05   | -0.9 / -1.1     | <= 26.5 / -26.5   | 0.23 / 0.22    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 13.3 / 13.7 | 166 / -115       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.10   | 1.1 / -2.1      | <= 52.9 / -52.9   | 0.23 / 0.18    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 26.1 / 26.5 | 649 / -250       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.20   | 1.8 / -3.3      | <= 105.8 / -105.8 | 0.25 / 0.20    | <= 8.08 / 9.63   | 0.0 / 0.0     | <= 41.0 / 41.5 | 2233 / -477      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.30   | 2.5 / -3.9      | <= 158.8 / -158.8 | 0.28 / 0.19    | <= 11.65 / 15.18 | 0.0 / 0.0     | <= 51.8 / 52.4 | 3798 / -621      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.50   | 3.1 / -9.2      | <= 264.6 / -264.6 | 0.29 / 0.56    | <= 18.01 / 28.16 | 0.0 / 0.0     | <= 70.9 / 71.9 | 5371 / -922      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.05   | -0.9 / -1.1     | <= 26.5 / -26.5   | 0.23 / 0.22    | <= 2.15 / 2.25   | 0.0 / 0.0     | <= 13.3 / 13.7 | 58 / -87         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.10   | 1.1 / -2.1      | <= 52.9 / -52.9   | 0.22 / 0.20    | <= 4.21 / 4.60   | 0.0 / 0.0     | <= 26.1 / 26.5 | 104 / -240       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.20   | 1.6 / -3.4      | <= 105.8 / -105.8 | 0.21 / 0.19    | <= 8.08 / 9.63   | 0.0 / 0.0     | <= 41.0 / 41.5 | 176 / -495       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.30   | 2.0 / -4.1      | <= 158.8 / -158.8 | 0.21 / 0.24    | <= 11.65 / 15.18 | 0.0 / 0.0     | <= 51.8 / 52.4 | 233 / -644       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | idle         | 0.50   | 2.6 / -7.6      | <= 264.6 / -264.6 | 0.20 / 0.41    | <= 18.01 / 28.16 | 0.0 / 0.0     | <= 70.9 / 71.9 | 323 / -956       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.05   | -0.9 / -1.2     | n/a               | 0.18 / 0.28    | n/a              | 0.0 / 0.0     | n/a            | 28 / -27         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.10   | -1.5 / -1.5     | n/a               | 0.18 / 0.31    | n/a              | 0.0 / 0.0     | n/a            | 58 / -52         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.9 / 2.3      | n/a               | 0.32 / 0.38    | n/a              | 0.0 / 0.0     | n/a            | 133 / -101       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.30   | 6.1 / 3.2       | n/a               | 0.54 / 0.43    | n/a              | 0.0 / 0.0     | n/a            | 275 / -148       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.50   | -17.1 / 4.6     | n/a               | 1.66 / 0.56    | n/a              | 12.6 / 0.0    | n/a            | 621 / -234       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.05   | -4.3 / 3.2      | n/a               | 10.12 / 10.15  | n/a              | 1.1 / 1.4     | n/a            | 17 / -20         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.10   | -7.4 / 6.5      | n/a               | 18.62 / 21.17  | n/a              | 2.2 / 1.5     | n/a            | 32 / -45         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.20   | -13.2 / 13.5    | n/a               | 32.03 / 43.32  | n/a              | 2.0 / 32.9    | n/a            | 59 / -132        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.30   | -18.2 / 20.5    | n/a               | 40.16 / 66.06  | n/a              | 54.7 / 59.1   | n/a            | 83 / -328        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.50   | -26.5 / 34.6    | n/a               | 48.80 / 111.12 | n/a              | 81.1 / 92.7   | n/a            | 122 / -829       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.05   | -1.3 / -2.0     | n/a               | 3.41 / 3.57    | n/a              | 1.3 / 1.2     | n/a            | 19 / -16         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.10   | 2.1 / -3.2      | n/a               | 6.81 / 6.56    | n/a              | 1.4 / 1.2     | n/a            | 39 / -32         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.20   | 3.6 / -5.0      | n/a               | 14.07 / 11.70  | n/a              | 2.7 / 2.4     | n/a            | 87 / -60         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.30   | 2.1 / -6.5      | n/a               | 16.80 / 15.46  | n/a              | 2.6 / 2.3     | n/a            | 166 / -85        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.50   | 10.0 / -8.5     | n/a               | 43.17 / 20.32  | n/a              | 2.9 / 2.2     | n/a            | 478 / -130       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+---------------+----------------+------------------+

