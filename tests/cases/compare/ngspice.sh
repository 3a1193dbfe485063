#!/bin/sh
# Stands in for ngspice and prints the log that the test names in COMPARE_LOG.
cat "$COMPARE_LOG"
