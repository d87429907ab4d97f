#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh  Build and run the serial register testbench
# ----------------------------------------------------------------------------
#
# Usage: benches/logic/run.sh [RTL_FILE [WORK_DIR]]
# The work folder defaults to $SIGNOFF_DIR, then to build/logic.

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
rtl=${1:-$root/rtl/sopla_ctrl.sv}
work=${2:-${SIGNOFF_DIR:-$root/build/logic}}

fail() {
    echo "run.sh: $1" >&2
    exit 2
}

# Inputs
[ -f "$rtl" ] || fail "RTL file not found: $rtl"
[ -f "$here/sopla_ctrl_tb.sv" ] || fail "testbench not found: $here/sopla_ctrl_tb.sv"
mkdir -p "$work" || fail "cannot create work folder $work"
rm -f "$work/sopla_ctrl_tb.vvp" "$work/build.log" "$work/sim.log"

# Build
if ! iverilog -g2012 -Wall -s sopla_ctrl_tb -o "$work/sopla_ctrl_tb.vvp" \
        "$rtl" "$here/sopla_ctrl_tb.sv" > "$work/build.log" 2>&1; then
    cat "$work/build.log" >&2
    fail "iverilog could not build the testbench (log in $work/build.log)"
fi

# Simulate
if ! vvp -n "$work/sopla_ctrl_tb.vvp" > "$work/sim.log" 2>&1; then
    tail -n 20 "$work/sim.log" >&2
    fail "vvp stopped with an error (log in $work/sim.log)"
fi

# Figures
# Each figure must appear exactly once as a whole number, so that a run
# cut short never reads as clean.
for name in failures unknown_outputs; do
    values=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$work/sim.log")
    count=$(printf '%s' "$values" | grep -c .)
    [ "$count" -eq 1 ] || fail "expected one line '$name = N' in $work/sim.log, found $count"
    eval "$name=\$values"
done

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
