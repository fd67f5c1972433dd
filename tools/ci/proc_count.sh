#!/usr/bin/env bash
# tools/ci/proc_count.sh: how many simulator and layout-tool processes run at once during CI.
#
#   proc_count.sh count          reads `ps -eo comm=` lines on stdin, prints one number: the
#                                processes whose command name is one of TOOLS below
#   proc_count.sh sample LOG PID every 10 s while process PID lives, appends to LOG a line
#                                "<seconds since start> <count> <load1> <running>/<total>",
#                                the count from `ps` (as `count` gives it), load1 and the
#                                runnable and total tasks from /proc/loadavg
#   proc_count.sh summary LOG    prints "samples = N", "max_tools = N" (the largest count),
#                                "max_load1 = X"; fails on an empty log or an unread line
#
# TOOLS are the programs that take a core each for minutes: ngspice, openroad, yosys (and
# its abc), klayout, magic, netgen, the logic's simulators (vvp, iverilog) and the model
# (obrix-model). OpenROAD and Yosys as installed here are wrappers that start openroad.bin
# and yosys.bin, whose command names are those (the whole run on 5ccf506 counted neither). Threads of one process (openroad's detailed router runs 3) count once: the
# count is of processes; the load average shows threads too.
set -uo pipefail
TOOLS="ngspice openroad openroad.bin yosys yosys.bin yosys-abc klayout magic netgen vvp iverilog obrix-model"

count() {
  awk -v tools="$TOOLS" 'BEGIN { n = split(tools, t, " "); for (i = 1; i <= n; i++) want[t[i]] = 1 }
    { name = $1; sub(/^.*\//, "", name); if (name in want) c++ }
    END { print c + 0 }'
}

case ${1:-} in
  count) count ;;
  sample)
    log=${2:?usage: proc_count.sh sample LOG PID} pid=${3:?usage: proc_count.sh sample LOG PID}
    start=$SECONDS
    while kill -0 "$pid" 2>/dev/null; do
      c=$(ps -eo comm= | count)
      read -r l1 _ _ rt _ < /proc/loadavg
      echo "$((SECONDS - start)) $c $l1 $rt" >> "$log"
      sleep 10
    done ;;
  summary)
    log=${2:?usage: proc_count.sh summary LOG}
    [ -s "$log" ] || { echo "proc_count: no samples in $log" >&2; exit 1; }
    awk '$0 !~ /^[0-9]+ [0-9]+ [0-9]+([.][0-9]+)? [0-9]+\/[0-9]+$/ { bad = NR; exit }
      { n++; if ($2 > mt) mt = $2; if ($3 > ml) ml = $3 }
      END { if (bad) { print "proc_count: unread line " bad > "/dev/stderr"; exit 1 }
            printf "samples = %d\nmax_tools = %d\nmax_load1 = %.2f\n", n, mt, ml }' "$log" ;;
  *) echo "usage: proc_count.sh count | sample LOG PID | summary LOG" >&2; exit 2 ;;
esac
