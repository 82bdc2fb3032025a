#!/bin/sh
# Controller testbenches on Icarus
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

for bench in tb_reset tb_ctrl tb_cosim tb_preset tb_start; do
    echo "== $bench: compiling"
    extra=""
    if [ "$bench" = tb_cosim ]; then
        # the bench wrapper with a preset, as benches/loop.py builds it
        extra="-DMANUAL_PRESET -DPRESET_CCODE=5 -DPRESET_FCODE=9 -DPRESET_INV=0 -DPRESET_CARRY=12 $root/benches/ctrl_cosim.sv"
    elif [ "$bench" = tb_start ]; then
        # the wrapper as the acquire bench builds it (no preset: the start write)
        extra="$root/benches/ctrl_cosim.sv"
    elif [ "$bench" = tb_preset ]; then
        # the wrapper as the loop bench's transistor run builds it
        extra="-DPRESET_AT_RESET -DPRESET_CCODE=5 -DPRESET_FCODE=16 -DPRESET_INV=1 -DPRESET_CARRY=7 $root/benches/ctrl_cosim.sv"
    fi
    # shellcheck disable=SC2086
    if ! iverilog -g2012 -o "$work/$bench.vvp" -s "$bench" $extra \
            "$root"/rtl/*.sv "$root/tests/rtl/$bench.sv" 2>"$work/$bench.log"; then
        cat "$work/$bench.log"
        echo "== $bench: compile failed"
        status=1
        continue
    fi
    echo "== $bench: running"
    vvp -n "$work/$bench.vvp" | tee "$work/$bench.out"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$bench.out" | tail -n 1)
    case "$summary" in
        *" passed, 0 failed") echo "== $bench: ok" ;;
        *) echo "== $bench: failed"; status=1 ;;
    esac
done

exit $status
