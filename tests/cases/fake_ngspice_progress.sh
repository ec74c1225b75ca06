#!/bin/sh
# stands in for ngspice -b on a 2 us transient; with FAKE_NGSPICE_GO set it holds the second
# half back until that file exists, which the test makes on its first progress line
echo "Circuit: fake transient"
echo "Initial Transient Solution"
printf ' Reference value :  1.00000e-07\r Reference value :  2.50000e-07\r'
printf ' Reference value :  abc\r Reference value : \r Reference value :  nan\r'
printf ' Reference value :  4.50000e-07\r Reference value :  5.00000e-07\r Refer'
if [ -n "$FAKE_NGSPICE_GO" ]; then
    count=0
    while [ ! -e "$FAKE_NGSPICE_GO" ]; do
        count=$((count + 1))
        if [ $count -gt 200 ]; then
            echo "no progress line came while the run went"
            exit 3
        fi
        sleep 0.05
    done
fi
printf 'ence value :  1.30000e-06\r Reference value :  1.2.3e-07\r Reference value :  -2e-07\r'
printf ' Reference value :  1.50000e-06\r Reference value :  2.00000e-06\r'
echo "No. of Data Rows : 2003"
echo "Note: Simulation executed from .control section"
