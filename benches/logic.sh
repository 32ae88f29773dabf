#!/bin/sh
# Logic bench and Icarus reset test, as figures for signoff
set -u

folder=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$folder"

for tool in make verilator iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "logic: $tool not found"; exit 1; }
done

make --no-print-directory logic-bench-build > "$folder/logic_build.log" 2>&1 || {
  echo "logic: the logic bench did not build, see $folder/logic_build.log"
  exit 1
}

# The bench exits 1 when a case misses, and still prints its figures.
build/logic_bench/Vtvn_logic_bench > "$folder/logic_bench.log" 2>&1
status=$?
grep -E ' (pass|MISS) |^ {30}' "$folder/logic_bench.log"
if [ $status -gt 1 ]; then
  echo "logic: the logic bench stopped with status $status"
  exit 1
fi

# The reset test builds in the run folder, so that CI's tests, which run beside the sign-off, never
# share its output file.
make --no-print-directory -C rtl reset BUILD="$(cd "$folder" && pwd)/rtl" > "$folder/reset.log" 2>&1
status=$?

failures=$(sed -n 's/^logic\.failures = \([0-9][0-9]*\)$/\1/p' "$folder/logic_bench.log")
cases=$(sed -n 's/^logic\.cases = \([0-9][0-9]*\)$/\1/p' "$folder/logic_bench.log")
unknown=$(sed -n 's/^reset_unknown = \([0-9][0-9]*\)$/\1/p' "$folder/reset.log")
if [ -z "$failures" ] || [ -z "$cases" ] || [ -z "$unknown" ]; then
  echo "logic: a figure is missing from the bench or reset logs"
  exit 1
fi

echo "failures = $failures"
echo "cases = $cases"
echo "reset_unknown = $unknown"

# The reset test stops with an error when an output stays unknown, after printing its count.
if [ $status -ne 0 ] && [ "$unknown" = 0 ]; then
  echo "logic: the reset test stopped with status $status"
  exit 1
fi
