#!/bin/sh
# ---------------------------------------------------------------------------
# ngspice_stall.sh    stand-in ngspice that stalls at a 2 ps limit
# ---------------------------------------------------------------------------

deck="$2"

if grep -q '400p 0 2p' "$deck"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22"
    echo "No. of Data Rows : 60"
    echo "tran simulation(s) aborted"
    exit 0
fi

echo "No. of Data Rows : 400"
echo "width = 1.1e-10"
