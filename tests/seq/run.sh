#!/bin/sh
# Run one sequencer test in Icarus from the project root: bench, stuck_tick, reset or reset_catch.
set -eu

test=${1:?usage: tests/seq/run.sh bench|stuck_tick|reset|reset_catch [--figure]}
build=build/seq
model=tests/seq/pair_model.sv
defines=""
expect=pass

case $test in
  bench)
    top=sequencer_bench
    files="rtl/clock_gate.sv rtl/sequencer.sv $model tests/seq/sequencer_bench.sv"
    figure=failures ;;
  stuck_tick)
    top=stuck_tick
    files="rtl/clock_gate.sv rtl/sequencer.sv $model tests/seq/stuck_tick.sv"
    figure=stuck_tick_failures ;;
  reset)
    top=reset_test
    files="rtl/clock_gate.sv rtl/sequencer.sv $model tests/seq/reset_test.sv"
    figure=reset_unknowns ;;
  reset_catch)
    top=reset_test
    files="rtl/clock_gate.sv rtl/sequencer.sv tests/seq/unreset_fault.sv $model tests/seq/reset_test.sv"
    defines="-DDUT=sequencer_unreset_fault"
    figure=reset_unknowns
    expect=fail ;;
  *)
    echo "unknown test $test" >&2
    exit 2 ;;
esac

for file in $files; do
  [ -f "$file" ] || { echo "$test: missing $file" >&2; exit 2; }
done

mkdir -p $build
iverilog -g2012 $defines -s $top -o $build/$test.vvp $files

status=0
vvp -n $build/$test.vvp > $build/$test.log 2>&1 || status=$?
count=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" $build/$test.log | tail -n 1)

if [ -z "$count" ]; then
  cat $build/$test.log
  echo "$test: no '$figure' line, vvp exit $status" >&2
  exit 2
fi

# The catch case runs a module of the test's own that leaves FAULT unknown, so the reset test must
# fail there. Its count is reported in words to keep it apart from the product's figure.
if [ $expect = fail ]; then
  if [ $status -ne 0 ] && [ "$count" -gt 0 ]; then
    echo "reset test caught $count unknown output bits in sequencer_unreset_fault"
    exit 0
  fi
  cat $build/$test.log
  echo "$test: the reset test passed a module with an unknown output" >&2
  exit 1
fi

# With --figure the count alone is printed and is the result, so a bench that ran and found failures still exits 0
# and signoff judges the figure. A missing figure line has already failed above.
if [ "${2:-}" = --figure ]; then
  echo "$figure = $count"
  exit 0
fi

grep -v '\$finish called' $build/$test.log
[ $status -eq 0 ] && [ "$count" -eq 0 ]
