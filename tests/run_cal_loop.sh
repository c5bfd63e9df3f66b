#!/bin/sh
# Usage: tests/run_cal_loop.sh [tt|ss_cold|ff_hot] [run folder]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
run=${2:-$(mktemp -d)}
pdk=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
mkdir -p "$run"


# CORNER HEADER
case $corner in
    tt)      fet=tt; rescap=res_typical__cap_typical; res=nom;  cap=nom;  temp=27;  vdd=1.8 ;;
    ss_cold) fet=ss; rescap=res_high__cap_high;       res=high; cap=high; temp=-40; vdd=1.71 ;;
    ff_hot)  fet=ff; rescap=res_low__cap_low;         res=low;  cap=low;  temp=85;  vdd=1.89 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
{
    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    for part in parameters_fet_$fet parameters_res_$res parameters_cap_$cap models_global \
                models_fet models_bjt models_diodes models_resistors models_capacitors; do
        echo ".include $pdk/continuous/$part.spice"
    done
    echo ".include $pdk/corners/$fet.spice"
    echo ".include $pdk/corners/$fet/specialized_cells.spice"
    echo ".include $pdk/rescap/$rescap.spice"
    echo ".include $pdk/rescap/${rescap}__lin.spice"
    echo ".option seed=1"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
} > "$run/corner.spice"

# DECK
# ngspice lower-cases the controller path in the d_cosim line, so the built controller is
# copied beside the deck under a short lower-case name.
cp "$root/build/rtl/ftnc_cal.vvp" "$run/ftnc_cal.vvp"
sed "s#\$ROOT/build/rtl/ftnc_cal.vvp#ftnc_cal.vvp#g" "$root/benches/controller.inc" > "$run/controller.inc"
sed -e "s#\$ROOT/benches/controller.inc#controller.inc#" -e "s#\$ROOT#$root#g" \
    "$root/tests/cal_loop.sp" > "$run/cal_loop.sp"

# RUN
cd "$run"
if ! ngspice -b cal_loop.sp > cal_loop.log 2>&1; then
    tail -20 cal_loop.log
    echo "cal_loop: ngspice failed at $corner, log in $run/cal_loop.log" >&2
    exit 1
fi
grep "^search " cal_loop.log || true

# VERDICT
searches=$(grep -c "^search " cal_loop.log || true)
misses=$(sed -n 's/^cal_loop_misses = \([0-9.e+-]*\)$/\1/p' cal_loop.log)
failures=$(sed -n 's/^cal_loop_failures = \([0-9.e+-]*\)$/\1/p' cal_loop.log)
if grep -qi "error\|failed" cal_loop.log; then
    grep -i "error\|failed" cal_loop.log | head -5
    echo "cal_loop: simulation or measure error at $corner" >&2
    exit 1
fi
if [ "$searches" -ne 8 ] || [ "${misses:-x}" != "0" ] || [ "${failures:-x}" != "0" ]; then
    echo "cal_loop: FAIL at $corner (searches $searches, misses ${misses:-none}, failures ${failures:-none})" >&2
    exit 1
fi
echo "cal_loop: PASS at $corner"
