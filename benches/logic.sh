#!/bin/sh
# logic bench: the calibration logic (rtl/teak_sar.sv) in Icarus, its
# self-checking bench (rtl/tb/teak_sar_tb.sv) around a model of the analog.
#
#   sh benches/logic.sh [FOLDER]
#
# Compiles with iverilog -g2012 and runs with vvp in FOLDER, else
# $SIGNOFF_DIR, else build/logic/; the logs stay there. Prints the bench's
# two figures, failures = N and unknown_outputs = N. Exits non-zero when the
# compile or the run fails or either figure is missing.

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
dir=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$dir" && dir=$(cd "$dir" && pwd) || { echo "logic: no folder $dir" >&2; exit 1; }

if ! iverilog -g2012 -Wall -o "$dir/teak_sar_tb.vvp" \
	"$root/rtl/teak_sar.sv" "$root/rtl/tb/teak_sar_tb.sv" >"$dir/iverilog.log" 2>&1; then
	cat "$dir/iverilog.log" >&2
	echo "logic: the compile failed" >&2
	exit 1
fi
if ! (cd "$dir" && vvp -N teak_sar_tb.vvp >logic.log 2>&1); then
	tail -n 20 "$dir/logic.log" >&2
	echo "logic: the run failed ($dir/logic.log)" >&2
	exit 1
fi

status=0
for name in failures unknown_outputs; do
	if [ "$(grep -c -E "^$name = [0-9]+\$" "$dir/logic.log")" -ne 1 ]; then
		echo "logic: no single line '$name = N' in $dir/logic.log" >&2
		status=1
	fi
done
[ $status -eq 0 ] || exit 1
grep -E '^(failures|unknown_outputs) = [0-9]+$' "$dir/logic.log"
