#!/bin/sh
# ---------------------------------------------------------------------------
# logic.sh   controller bench and reset test in Icarus
# ---------------------------------------------------------------------------

set -u

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null 2>&1 || fail "$tool is not installed"
done

# build folder, temporary when run by hand
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d) || fail "no temporary folder"
    trap 'rm -rf "$work"' EXIT
fi

# bench NAME FIGURE SOURCE...
bench() {
    name=$1
    figure=$2
    shift 2
    iverilog -g2012 -o "$work/$name.vvp" "$@" || fail "$name does not compile"
    vvp -n "$work/$name.vvp" +noise=0 > "$work/$name.log" 2>&1
    status=$?
    cat "$work/$name.log"
    [ $status -eq 0 ] || fail "vvp exited with $status in $name"
    grep -Eq "^$figure = [0-9]+\$" "$work/$name.log" || fail "$name printed no $figure"
}

bench ctrl failures tb/dalia_ctrl_tb.sv rtl/dalia_ctrl.sv model/dalia_model.sv
bench reset unknown_outputs tb/dalia_ctrl_reset_tb.sv rtl/dalia_ctrl.sv
