#!/bin/sh
# Stands in for sta: prints the log that the test names in STA_LOG and exits with STA_EXIT.
cat "$STA_LOG"
exit "${STA_EXIT:-0}"
