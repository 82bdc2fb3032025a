#!/bin/sh
# Controller testbenches on Icarus
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

for run in tb_reset tb_ctrl tb_cosim tb_cosim_direct; do
    bench=$run
    echo "== $run: compiling"
    extra=""
    preset="-DPRESET_CCODE=5 -DPRESET_FCODE=9 -DPRESET_INV=0 -DPRESET_CARRY=12 $root/benches/ctrl_cosim.sv"
    if [ "$run" = tb_cosim ]; then
        # the bench wrapper with the register script's preset
        extra="-DMANUAL_PRESET $preset"
    elif [ "$run" = tb_cosim_direct ]; then
        # the wrapper as benches/loop.py builds it: the preset word forced into the crossing
        bench=tb_cosim
        extra="-DDIRECT_PRESET $preset"
    fi
    # shellcheck disable=SC2086
    if ! iverilog -g2012 -o "$work/$run.vvp" -s "$bench" $extra \
            "$root"/rtl/*.sv "$root/tests/rtl/$bench.sv" 2>"$work/$run.log"; then
        cat "$work/$run.log"
        echo "== $run: compile failed"
        status=1
        continue
    fi
    echo "== $run: running"
    vvp -n "$work/$run.vvp" | tee "$work/$run.out"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$run.out" | tail -n 1)
    case "$summary" in
        *" passed, 0 failed") echo "== $run: ok" ;;
        *) echo "== $run: failed"; status=1 ;;
    esac
done

exit $status
