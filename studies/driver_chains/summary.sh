#!/bin/sh
# print the headline figures of each log named on the line
for f in "$@"; do echo "== $f"; grep -E "^(vout_avg|ripple|pin|pdrv|t90|eff|drvshare|phi._(rise|fall|max|min)|skew_clk[a-z]*|overlap_per_period|dead_per_period)\b" $f | sed 's/from=.*//;s/at=.*//' | tr -s ' ' | paste -sd' ' ; grep -c -i "error" $f; done
