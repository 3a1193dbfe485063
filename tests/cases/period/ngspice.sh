#!/bin/sh
# Stands in for ngspice on the least-period bench. A loop at least PERIOD_OURS ps long, or PERIOD_KIT ps
# where the deck's title names the kit cell, gets the log in PERIOD_LOG, and a shorter one that in PERIOD_SHORT.
period=$(sed -n 's/^\* p0: \([0-9]*\) ps$/\1/p' deck.sp)
least=$PERIOD_OURS
if head -1 deck.sp | grep -q "beside"; then least=$PERIOD_KIT; fi
if [ "$period" -ge "$least" ]; then cat "$PERIOD_LOG"; else cat "$PERIOD_SHORT"; fi
