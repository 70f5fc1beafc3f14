#!/bin/sh
# model: the real-number model against the whole DAC

set -u
root=$(pwd)
export ROOT="$root"  # for the decks' shell line (tools/ngspice_cpu.sh), as signoff sets it in a deck bench
cd "${SIGNOFF_DIR:?the sign-off run sets SIGNOFF_DIR}" || exit 1

# start the block run of the cells and the whole-DAC run side by side, one ngspice thread each
cp "$root/build/cosim/model_dac.vvp" . || { echo "model: build/cosim/model_dac.vvp is missing (make cosim)"; exit 1; }
echo "model: block run and whole-DAC run started"
ngspice -b "$root/benches/model_cells.sp" > model_cells.log 2>&1 &
cells=$!
ngspice -b "$root/benches/model_dac.sp" > model_dac.log 2>&1 &
dac=$!
status=0
wait "$cells" && [ -s lin_high.dat ] && [ -s lin_low.dat ] || { echo "model: block run failed (model_cells.log)"; status=1; }
wait "$dac" && [ -s model_dac.dat ] || { echo "model: whole-DAC run failed (model_dac.log)"; status=1; }
[ "$status" -eq 0 ] || exit 1

# write the parameters, then run the model in Icarus
python3 "$root/tools/model_params.py" high=lin_high.dat low=lin_low.dat > duidac_params.txt || exit 1
echo "model: parameters written (duidac_params.txt)"
iverilog -g2012 -Wall -I"$root/tb" -o model_fs.vvp "$root/tb/duidac_model_tb.sv" "$root/rtl/duidac_model.sv" \
  "$root/rtl/duidac_logic.sv" || exit 1
vvp -n model_fs.vvp +duidac_params=duidac_params.txt > model_fs.out 2>&1 || { cat model_fs.out; exit 1; }
echo "model: model run in Icarus done (model_fs.out)"

# compare the full scales
exec python3 "$root/tools/model_compare.py" "$root/benches/cosim/model_dac.hex" model_dac.dat model_fs.out
