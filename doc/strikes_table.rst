.. table:: The model at each corner's lock point

   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | Corner  | N, band | vctrl (V) | C2 (pF) | C_node (fF) | C1 (pF) | R (kohm) | tau (ns) | K_v (GHz/V) | zeta*wn (1/us) | I_cp (uA) | Phase left by 0.1 pC (ps) | Correction of 1 % (ps) | Largest charge (pC) |
   +=========+=========+===========+=========+=============+=========+==========+==========+=============+================+===========+===========================+========================+=====================+
   | tt      | 18, 3   | 0.4662    | 2.007   | 85.4        | 32.02   | 9.99     | 19.6     | 0.524       | 6.77           | 49.6      | 512                       | 725                    | 0.14                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | ss_hot  | 20, 6   | 0.5033    | 2.208   | 90.6        | 35.23   | 11.20    | 24.2     | 0.368       | 5.71           | 59.0      | 364                       | 1057                   | 0.29                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+
   | ff_cold | 16, 1   | 0.5056    | 1.807   | 82.9        | 28.82   | 8.91     | 15.8     | 0.663       | 7.88           | 45.4      | 651                       | 502                    | 0.08                |
   +---------+---------+-----------+---------+-------------+---------+----------+----------+-------------+----------------+-----------+---------------------------+------------------------+---------------------+


.. table:: Strikes at tt, start in lock made at 30d3ee0, positive / negative charge

   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)    | Model (%)        | Recovery (ns) | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+===============+==================+===============+================+==================+
   | vctrl        | 0.05   | 22.5 / -22.5    | 23.9 / -23.9      | 1.59 / 1.58   | 1.37 / 1.41      | 8.8 / 10.1    | 6.7 / 7.1      |                  |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.10   | 45.0 / -45.0    | 47.8 / -47.8      | 3.09 / 2.95   | 2.71 / 2.86      | 20.8 / 20.3   | 21.7 / 22.2    |                  |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.20   | 90.0 / -90.1    | 95.6 / -95.6      | 5.89 / 6.79   | 5.27 / 5.89      | 114.0 / 96.1  | 38.1 / 38.6    |                  |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.30   | 135.1 / -135.2  | 143.4 / -143.4    | 8.69 / 10.53  | 7.70 / 9.10      | 136.2 / 136.0 | 49.0 / 49.6    |                  |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vctrl        | 0.50   | 225.5 / -225.6  | 239.0 / -239.0    | 13.68 / 16.73 | 12.21 / 16.15    | 176.3 / 173.7 | 65.5 / 66.2    |                  |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | c1           | 0.05   | 1.4 / -1.9      | <= 23.9 / -23.9   | 0.34 / 0.35   | <= 1.37 / 1.41   | 0.0 / 0.0     | <= 6.7 / 7.1   | 2 / -2           |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | c1           | 0.10   | 3.0 / -3.5      | <= 47.8 / -47.8   | 0.39 / 0.40   | <= 2.71 / 2.86   | 0.0 / 0.0     | <= 21.7 / 22.2 | 3 / -3           |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | c1           | 0.20   | 5.7 / -6.2      | <= 95.6 / -95.6   | 0.51 / 0.48   | <= 5.27 / 5.89   | 0.0 / 0.0     | <= 38.1 / 38.6 | 6 / -6           |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | c1           | 0.30   | 8.1 / -8.7      | <= 143.4 / -143.4 | 0.57 / 0.62   | <= 7.70 / 9.10   | 0.0 / 0.0     | <= 49.0 / 49.6 | 9 / -9           |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | c1           | 0.50   | 13.0 / -13.7    | <= 239.0 / -239.0 | 0.79 / 0.95   | <= 12.21 / 16.15 | 0.0 / 0.0     | <= 65.5 / 66.2 | 16 / -16         |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.05   | -0.7 / -0.7     | <= 23.9 / -23.9   | 0.22 / 0.27   | <= 1.37 / 1.41   | 0.0 / 0.0     | <= 6.7 / 7.1   | 147 / -442       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.10   | 1.0 / -1.0      | <= 47.8 / -47.8   | 0.22 / 0.23   | <= 2.71 / 2.86   | 0.0 / 0.0     | <= 21.7 / 22.2 | 248 / -1274      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.20   | 1.6 / -2.0      | <= 95.6 / -95.6   | 0.22 / 0.30   | <= 5.27 / 5.89   | 0.0 / 0.0     | <= 38.1 / 38.6 | 401 / -3163      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.30   | 1.9 / -3.1      | <= 143.4 / -143.4 | 0.23 / 0.25   | <= 7.70 / 9.10   | 0.0 / 0.0     | <= 49.0 / 49.6 | 506 / -4994      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | up_source    | 0.50   | 2.5 / -5.3      | <= 239.0 / -239.0 | 0.22 / 0.38   | <= 12.21 / 16.15 | 0.0 / 0.0     | <= 65.5 / 66.2 | 669 / -8009      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.05   | -0.7 / -0.9     | <= 23.9 / -23.9   | 0.22 / 0.27   | <= 1.37 / 1.41   | 0.0 / 0.0     | <= 6.7 / 7.1   | 215 / -121       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.10   | 0.9 / -1.9      | <= 47.8 / -47.8   | 0.22 / 0.23   | <= 2.71 / 2.86   | 0.0 / 0.0     | <= 21.7 / 22.2 | 821 / -237       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.20   | 1.6 / -2.9      | <= 95.6 / -95.6   | 0.25 / 0.30   | <= 5.27 / 5.89   | 0.0 / 0.0     | <= 38.1 / 38.6 | 2514 / -429      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.30   | 2.2 / -3.5      | <= 143.4 / -143.4 | 0.25 / 0.30   | <= 7.70 / 9.10   | 0.0 / 0.0     | <= 49.0 / 49.6 | 4069 / -577      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | down_source  | 0.50   | 2.7 / -7.6      | <= 239.0 / -239.0 | 0.27 / 0.56   | <= 12.21 / 16.15 | 0.0 / 0.0     | <= 65.5 / 66.2 | 5652 / -882      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | idle         | 0.05   | -0.7 / -0.9     | <= 23.9 / -23.9   | 0.22 / 0.27   | <= 1.37 / 1.41   | 0.0 / 0.0     | <= 6.7 / 7.1   | 59 / -84         |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | idle         | 0.10   | 1.0 / -1.9      | <= 47.8 / -47.8   | 0.22 / 0.23   | <= 2.71 / 2.86   | 0.0 / 0.0     | <= 21.7 / 22.2 | 106 / -223       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | idle         | 0.20   | 1.4 / -3.0      | <= 95.6 / -95.6   | 0.22 / 0.30   | <= 5.27 / 5.89   | 0.0 / 0.0     | <= 38.1 / 38.6 | 182 / -456       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | idle         | 0.30   | 1.8 / -3.6      | <= 143.4 / -143.4 | 0.22 / 0.31   | <= 7.70 / 9.10   | 0.0 / 0.0     | <= 49.0 / 49.6 | 242 / -613       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | idle         | 0.50   | 2.3 / -6.4      | <= 239.0 / -239.0 | 0.22 / 0.50   | <= 12.21 / 16.15 | 0.0 / 0.0     | <= 65.5 / 66.2 | 338 / -926       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.05   | -0.8 / -1.0     | n/a               | 0.26 / 0.31   | n/a              | 0.0 / 0.0     | n/a            | 29 / -28         |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.10   | -1.2 / -1.4     | n/a               | 0.30 / 0.33   | n/a              | 0.0 / 0.0     | n/a            | 60 / -55         |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.6 / -2.1     | n/a               | 0.35 / 0.30   | n/a              | 0.0 / 0.0     | n/a            | 132 / -107       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.30   | 3.4 / -2.8      | n/a               | 0.34 / 0.38   | n/a              | 0.0 / 0.0     | n/a            | 243 / -155       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | icp_ref      | 0.50   | -3.3 / -4.3     | n/a               | 0.30 / 0.47   | n/a              | 0.0 / 0.0     | n/a            | 584 / -246       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.05   | -3.4 / 2.5      | n/a               | 0.64 / 0.37   | n/a              | 1.0 / 1.2     | n/a            | 21 / -23         |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.10   | -5.8 / 4.8      | n/a               | 2.21 / 0.68   | n/a              | 2.0 / 1.3     | n/a            | 39 / -53         |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.20   | -10.1 / 10.6    | n/a               | 7.03 / 2.38   | n/a              | 1.9 / 2.6     | n/a            | 69 / -161        |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.30   | -14.0 / 17.5    | n/a               | 13.74 / 3.65  | n/a              | 1.8 / 33.8    | n/a            | 95 / -413        |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_tail     | 0.50   | -20.8 / 24.3    | n/a               | 27.15 / 12.63 | n/a              | 56.3 / 73.7   | n/a            | 138 / -1037      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.05   | 4.2 / -4.0      | n/a               | 3.33 / 0.42   | n/a              | 2.4 / 1.0     | n/a            | 64 / -51         |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.10   | 10.9 / -5.9     | n/a               | 8.32 / 1.88   | n/a              | 2.6 / 2.0     | n/a            | 147 / -95        |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.20   | 30.5 / -8.1     | n/a               | 7.21 / 5.77   | n/a              | 81.4 / 2.0    | n/a            | 536 / -171       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.30   | 40.5 / -9.4     | n/a               | 17.94 / 8.38  | n/a              | 101.3 / 1.9   | n/a            | 983 / -238       |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+
   | vco_starve_p | 0.50   | 60.2 / -11.1    | n/a               | 12.28 / 11.87 | n/a              | 123.4 / 1.9   | n/a            | 1423 / -355      |
   +--------------+--------+-----------------+-------------------+---------------+------------------+---------------+----------------+------------------+


.. table:: Strikes at ss_hot, start in lock made at 71c7d0c, positive / negative charge

   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)   | Model (%)      | Recovery (ns)     | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+==============+================+===================+================+==================+
   | vctrl        | 0.05   | 20.6 / -20.7    | 21.8 / -21.8      | 1.03 / 0.91  | 0.80 / 0.81    | 3.0 / 0.0         | 0.0 / 0.0      |                  |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vctrl        | 0.10   | 41.3 / -41.3    | 43.5 / -43.5      | 1.92 / 1.84  | 1.58 / 1.63    | 15.8 / 12.1       | 11.9 / 12.5    |                  |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vctrl        | 0.20   | 82.5 / -82.6    | 87.0 / -87.0      | 3.81 / 3.84  | 3.11 / 3.31    | 30.4 / 32.5       | 30.7 / 31.2    |                  |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vctrl        | 0.30   | 123.9 / -124.1  | 130.5 / -130.5    | 5.50 / 5.60  | 4.59 / 5.05    | 133.5 / 133.5     | 42.5 / 43.0    |                  |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vctrl        | 0.50   | 206.7 / -207.1  | 217.6 / -217.6    | 8.44 / 9.67  | 7.42 / 8.72    | 176.6 / 173.4     | 58.8 / 59.5    |                  |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | c1           | 0.05   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | c1           | 0.10   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | c1           | 0.20   | 4.7 / -5.1      | <= 87.0 / -87.0   | 0.31 / 0.39  | <= 3.11 / 3.31 | 0.0 / 0.0         | <= 30.7 / 31.2 | 6 / -6           |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | c1           | 0.30   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | c1           | 0.50   | 11.4 / -12.0    | <= 217.6 / -217.6 | 0.58 / 0.62  | <= 7.42 / 8.72 | 0.0 / 0.0         | <= 58.8 / 59.5 | 14 / -14         |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | up_source    | 0.05   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | up_source    | 0.10   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | up_source    | 0.20   | 1.4 / -1.8      | <= 87.0 / -87.0   | 0.25 / 0.25  | <= 3.11 / 3.31 | 0.0 / 0.0         | <= 30.7 / 31.2 | 401 / -2922      |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | up_source    | 0.30   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | up_source    | 0.50   | 2.3 / -4.7      | <= 217.6 / -217.6 | 0.26 / 0.26  | <= 7.42 / 8.72 | 0.0 / 0.0         | <= 58.8 / 59.5 | 689 / -7639      |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | down_source  | 0.05   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | down_source  | 0.10   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | down_source  | 0.20   | 1.4 / -2.6      | <= 87.0 / -87.0   | 0.26 / 0.24  | <= 3.11 / 3.31 | 0.0 / 0.0         | <= 30.7 / 31.2 | 2972 / -373      |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | down_source  | 0.30   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | down_source  | 0.50   | 2.5 / -5.4      | <= 217.6 / -217.6 | 0.26 / 0.29  | <= 7.42 / 8.72 | 0.0 / 0.0         | <= 58.8 / 59.5 | 6139 / -813      |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | idle         | 0.05   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | idle         | 0.10   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | idle         | 0.20   | 1.3 / -2.7      | <= 87.0 / -87.0   | 0.25 / 0.25  | <= 3.11 / 3.31 | 0.0 / 0.0         | <= 30.7 / 31.2 | 190 / -428       |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | idle         | 0.30   | -- / --         | <= -- / --        | -- / --      | <= -- / --     | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | idle         | 0.50   | 2.1 / -4.6      | <= 217.6 / -217.6 | 0.25 / 0.30  | <= 7.42 / 8.72 | 0.0 / 0.0         | <= 58.8 / 59.5 | 357 / -900       |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | icp_ref      | 0.05   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | icp_ref      | 0.10   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | icp_ref      | 0.20   | -2.2 / -2.1     | n/a               | 0.28 / 0.27  | n/a            | 0.0 / 0.0         | n/a            | 131 / -111       |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | icp_ref      | 0.30   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | icp_ref      | 0.50   | 5.6 / -5.2      | n/a               | 0.34 / 0.32  | n/a            | 0.0 / 0.0         | n/a            | 512 / -253       |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_tail     | 0.05   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_tail     | 0.10   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_tail     | 0.20   | -8.9 / 12.4     | n/a               | 11.12 / 1.09 | n/a            | 1.8 / 2.4         | n/a            | 76 / -137        |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_tail     | 0.30   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_tail     | 0.50   | -16.8 / 34.5    | n/a               | 27.23 / 1.48 | n/a            | 1.5 / 93.3        | n/a            | 158 / -893       |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.05   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.10   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.20   | 28.8 / -5.6     | n/a               | 14.08 / 4.38 | n/a            | 73.4 / 1.8        | n/a            | 469 / -185       |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.30   | -- / --         | n/a               | -- / --      | n/a            | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.50   | 65.1 / -8.2     | n/a               | 8.24 / 9.85  | n/a            | 136.1 / 1.8       | n/a            | 1298 / -391      |
   +--------------+--------+-----------------+-------------------+--------------+----------------+-------------------+----------------+------------------+


.. table:: Strikes at ff_cold, start in lock made at 863bc4c, positive / negative charge

   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | Node         | Q (pC) | vctrl peak (mV) | Model (mV)        | Period (%)     | Model (%)        | Recovery (ns)     | Model (ns)     | Struck node (mV) |
   +==============+========+=================+===================+================+==================+===================+================+==================+
   | vctrl        | 0.05   | 24.7 / -24.7    | 26.5 / -26.5      | 2.32 / 2.40    | 2.15 / 2.24      | 11.1 / 11.4       | 13.3 / 13.6    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vctrl        | 0.10   | 49.4 / -49.4    | 52.9 / -52.9      | 4.64 / 4.87    | 4.20 / 4.59      | 22.0 / 73.0       | 26.1 / 26.5    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vctrl        | 0.20   | 98.8 / -98.8    | 105.8 / -105.8    | 8.80 / 9.72    | 8.06 / 9.62      | 115.9 / 117.9     | 40.9 / 41.4    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vctrl        | 0.30   | 148.3 / -148.3  | 158.8 / -158.8    | 12.37 / 14.54  | 11.63 / 15.15    | 135.9 / 137.9     | 51.6 / 52.2    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vctrl        | 0.50   | 247.5 / -247.0  | 264.6 / -264.6    | 18.05 / 20.35  | 17.99 / 28.09    | 161.0 / 172.8     | 70.6 / 71.6    |                  |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | c1           | 0.05   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | c1           | 0.10   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | c1           | 0.20   | 6.5 / -7.0      | <= 105.8 / -105.8 | 0.55 / 0.60    | <= 8.06 / 9.62   | 0.0 / 0.0         | <= 40.9 / 41.4 | 7 / -7           |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | c1           | 0.30   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | c1           | 0.50   | 14.8 / -15.5    | <= 264.6 / -264.6 | 1.20 / 1.31    | <= 17.99 / 28.09 | 67.0 / 213.1      | <= 70.6 / 71.6 | 17 / -17         |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | up_source    | 0.05   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | up_source    | 0.10   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | up_source    | 0.20   | 1.8 / -2.3      | <= 105.8 / -105.8 | 0.25 / 0.25    | <= 8.06 / 9.62   | 0.0 / 0.0         | <= 40.9 / 41.4 | 375 / -3113      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | up_source    | 0.30   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | up_source    | 0.50   | 2.9 / -6.3      | <= 264.6 / -264.6 | 0.21 / 0.34    | <= 17.99 / 28.09 | 0.0 / 0.0         | <= 70.6 / 71.6 | 645 / -7920      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | down_source  | 0.05   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | down_source  | 0.10   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | down_source  | 0.20   | 1.8 / -3.3      | <= 105.8 / -105.8 | 0.22 / 0.25    | <= 8.06 / 9.62   | 0.0 / 0.0         | <= 40.9 / 41.4 | 2302 / -481      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | down_source  | 0.30   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | down_source  | 0.50   | 3.1 / -8.8      | <= 264.6 / -264.6 | 0.27 / 0.75    | <= 17.99 / 28.09 | 0.0 / 0.0         | <= 70.6 / 71.6 | 5414 / -925      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | idle         | 0.05   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | idle         | 0.10   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | idle         | 0.20   | 1.6 / -3.4      | <= 105.8 / -105.8 | 0.23 / 0.23    | <= 8.06 / 9.62   | 0.0 / 0.0         | <= 40.9 / 41.4 | 176 / -499       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | idle         | 0.30   | -- / --         | <= -- / --        | -- / --        | <= -- / --       | not run / not run | <= -- / --     | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | idle         | 0.50   | 2.6 / -7.4      | <= 264.6 / -264.6 | 0.21 / 0.59    | <= 17.99 / 28.09 | 0.0 / 0.0         | <= 70.6 / 71.6 | 323 / -960       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | icp_ref      | 0.05   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | icp_ref      | 0.10   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | icp_ref      | 0.20   | -3.0 / 2.3      | n/a               | 0.40 / 0.31    | n/a              | 0.0 / 0.0         | n/a            | 132 / -101       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | icp_ref      | 0.30   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | icp_ref      | 0.50   | -16.1 / 4.5     | n/a               | 1.45 / 0.46    | n/a              | 12.6 / 0.0        | n/a            | 619 / -234       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_tail     | 0.05   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_tail     | 0.10   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_tail     | 0.20   | -13.2 / 14.6    | n/a               | 31.04 / 45.80  | n/a              | 32.2 / 52.8       | n/a            | 62 / -181        |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_tail     | 0.30   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_tail     | 0.50   | -26.3 / 36.7    | n/a               | 47.52 / 115.74 | n/a              | 74.8 / 102.6      | n/a            | 125 / -1113      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.05   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.10   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.20   | 23.4 / -12.3    | n/a               | 85.42 / 24.21  | n/a              | 75.3 / 2.1        | n/a            | 528 / -153       |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.30   | -- / --         | n/a               | -- / --        | n/a              | not run / not run | n/a            | -- / --          |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+
   | vco_starve_p | 0.50   | 62.0 / -17.2    | n/a               | 199.82 / 29.86 | n/a              | 121.2 / 54.7      | n/a            | 1466 / -321      |
   +--------------+--------+-----------------+-------------------+----------------+------------------+-------------------+----------------+------------------+

