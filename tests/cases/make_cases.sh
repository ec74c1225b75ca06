#!/bin/sh
# regenerates clock.txt, the ngspice wrdata file read by the tests, from clock.cir
set -e
cd "$(dirname "$0")"
ngspice -b clock.cir
