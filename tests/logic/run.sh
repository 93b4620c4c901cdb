#!/usr/bin/env bash
# LAHSH calibration logic bench
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=$root/build/logic
mkdir -p "$work"
check=0
[[ ${1:-} == --check ]] && check=1

crash() { echo "logic: CRASH: $*" >&2; exit 2; }

# name, then parameter overrides
sets=(
    "contract -P tb_lahsh_cal.DONE_CYCLES=68"
    "20msps -P tb_lahsh_cal.INTEGRATE=10 -P tb_lahsh_cal.SEED=2"
    "long -P tb_lahsh_cal.SYNC=3 -P tb_lahsh_cal.WAIT=20 -P tb_lahsh_cal.PRESET=5 -P tb_lahsh_cal.RESET=3 -P tb_lahsh_cal.STROBE=2 -P tb_lahsh_cal.SEED=7"
)

failures=0
for entry in "${sets[@]}"; do
    read -r name params <<< "$entry"
    echo "logic: bench, parameter set $name"
    # shellcheck disable=SC2086
    iverilog -g2012 -o "$work/tb_$name.vvp" -s tb_lahsh_cal $params \
        "$root/rtl/lahsh_cal.sv" "$root/tests/logic/lahsh_model.sv" "$root/tests/logic/tb_lahsh_cal.sv" \
        > "$work/tb_$name.compile.log" 2>&1 || { cat "$work/tb_$name.compile.log" >&2; crash "compile ($name)"; }
    vvp -n "$work/tb_$name.vvp" > "$work/tb_$name.log" 2>&1 || crash "simulation ($name)"
    grep -E "^logic: .*(FAIL|en dropped|gated|lahsh_cal|checks)" "$work/tb_$name.log" | grep -v "^logic: offset"
    echo "logic:   $(grep -c '^logic: offset' "$work/tb_$name.log") offset cases (log build/logic/tb_$name.log)"
    n=$(awk -F' = ' '/^failures = / {print $2}' "$work/tb_$name.log")
    [[ $n =~ ^[0-9]+$ ]] || crash "no failure count ($name)"
    echo "logic:   $n failures"
    failures=$(( failures + n ))
done

echo "logic: reset test"
iverilog -g2012 -o "$work/tb_reset.vvp" -s tb_reset "$root/rtl/lahsh_cal.sv" "$root/tests/logic/tb_reset.sv" \
    > "$work/tb_reset.compile.log" 2>&1 || { cat "$work/tb_reset.compile.log" >&2; crash "compile (reset)"; }
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log" 2>&1 || crash "simulation (reset)"
grep -E "^reset: .*(UNKNOWN|checks|power-up)" "$work/tb_reset.log"
unknown=$(awk -F' = ' '/^unknown_outputs = / {print $2}' "$work/tb_reset.log")
[[ $unknown =~ ^[0-9]+$ ]] || crash "no unknown count"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
if (( check && (failures > 0 || unknown > 0) )); then
    exit 1
fi
exit 0
