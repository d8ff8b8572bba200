#!/bin/sh
# ---------------------------------------------------------------------------
# ngspice_stall_5p.sh    stand-in ngspice that stalls at a 5 ps limit
# ---------------------------------------------------------------------------

deck="$2"

if grep -q '400p 0 5p' "$deck"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 2.4e-10, timestep = 1.25e-22"
    echo "No. of Data Rows : 50"
    echo "tran simulation(s) aborted"
    exit 0
fi

if grep -q '400p 0 2p' "$deck"; then
    echo "No. of Data Rows : 200"
else
    echo "No. of Data Rows : 400"
fi
echo "width = 1.1e-10"
