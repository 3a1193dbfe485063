#!/bin/sh
# Stands in for ngspice and prints, from the folder that COMPARE_LOGS names, the log of the deck whose run
# folder it is started in (clock.txt in clock, reset.txt in reset).
cat "$COMPARE_LOGS/$(basename "$PWD").txt"
