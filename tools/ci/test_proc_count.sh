#!/usr/bin/env bash
# Tests of tools/ci/proc_count.sh: known counts of canned `ps -eo comm=` listings, the
# summary of a canned log (its largest count found whichever line holds it), and the
# failures on an empty log and a garbled line. Last line 'N passed, N failed'.
set -uo pipefail
cd "$(dirname "$0")/../.."
p=0 f=0
ok() { if [ "$2" = "$3" ]; then p=$((p + 1)); else f=$((f + 1)); echo "FAIL $1: got '$2', want '$3'"; fi; }
s=tools/ci/proc_count.sh
ok "four named tools among others" "$(printf 'bash\nngspice\nngspice\nopenroad\nsleep\nyosys-abc\n' | bash $s count)" 4
ok "a name that only contains a tool's" "$(printf 'ngspice-wrap\nmy-yosys\nklayout\n' | bash $s count)" 1
ok "a path in the name" "$(printf '/usr/bin/ngspice\n' | bash $s count)" 1
ok "none" "$(printf 'bash\n' | bash $s count)" 0
ok "the installed wrappers' programs" "$(printf 'openroad.bin\nyosys.bin\nopenroad\n' | bash $s count)" 3
d=$(mktemp -d); trap 'rm -rf "$d"' EXIT
printf '0 3 1.50 2/300\n10 9 8.25 9/310\n20 5 10.75 6/305\n' > "$d/a.log"
out=$(bash $s summary "$d/a.log")
ok "largest count in the middle" "$(echo "$out" | sed -n 's/^max_tools = //p')" 9
ok "largest load last" "$(echo "$out" | sed -n 's/^max_load1 = //p')" 10.75
ok "samples" "$(echo "$out" | sed -n 's/^samples = //p')" 3
printf '0 9 1.50 2/300\n10 3 0.25 9/310\n' > "$d/b.log"
ok "largest count first" "$(bash $s summary "$d/b.log" | sed -n 's/^max_tools = //p')" 9
: > "$d/empty.log"
bash $s summary "$d/empty.log" > /dev/null 2>&1; ok "an empty log fails" $? 1
printf '0 3 1.50 2/300\n10 x 8.25 9/310\n' > "$d/bad.log"
bash $s summary "$d/bad.log" > /dev/null 2>&1; ok "a garbled line fails" $? 1
bash $s summary "$d/missing.log" > /dev/null 2>&1; ok "a missing log fails" $? 1
( sleep 1 ) & bash $s sample "$d/s.log" $! ; ok "sampling a short process writes a line" "$(wc -l < "$d/s.log")" 1
echo "$p passed, $f failed"
[ "$f" = 0 ]
