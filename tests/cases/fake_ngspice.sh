#!/bin/sh
# Stands in for ngspice in the runners' tests: a clean log, and the exit status
# that FAKE_NGSPICE_STATUS gives.
echo "Circuit: stand-in for ngspice"
echo "Note: simulation done"
echo "No. of Data Rows : 10"
exit "${FAKE_NGSPICE_STATUS:-1}"
