#!/bin/sh
# ------------------------------------------------------------------------------
# cpu_seconds.sh    CPU seconds of the calling ngspice run
# ------------------------------------------------------------------------------
# Called from a deck's control block with `shell`, so the ngspice process is
# found by walking up from this shell.
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk -v tick="$(getconf CLK_TCK)" '{ printf "\ncpu_s = %.0f\n", ($14 + $15) / tick }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "cpu_seconds.sh: no ngspice process above this shell" >&2
exit 1
