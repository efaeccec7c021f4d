#!/bin/sh
# Sequencer benches, built from the sources in $SIGNOFF_DIR (build/seq by hand)
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work"

mode=${1:-}
[ $# -gt 0 ] && shift

case "$mode" in
  bench)
    verilator --binary --timing -Wno-ZERODLY -j 2 \
      --top-module seq_bench -Mdir "$work/seq_bench.obj" -o seq_bench \
      "$root/rtl/readout_seq.sv" "$root/model/pixel_model.sv" "$root/benches/seq/seq_bench.sv" \
      > "$work/seq_bench.build.log" 2>&1 || { tail -30 "$work/seq_bench.build.log"; exit 1; }
    "$work/seq_bench.obj/seq_bench" +pixel_params="$root/tests/cases/pixel_params_typical.txt" \
      +pixel_noise=0 "$@"
    ;;
  reset)
    iverilog -g2012 -Wall -o "$work/seq_reset.vvp" "$root/rtl/readout_seq.sv" \
      "$root/benches/seq/seq_reset.sv"
    vvp -N "$work/seq_reset.vvp"
    ;;
  *)
    echo "usage: benches/seq/run.sh bench|reset" >&2
    exit 2
    ;;
esac
