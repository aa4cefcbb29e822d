# trim inputs

Generated files: `benches/model.py --corner CORNER --trim-inputs tools/trim_inputs/CORNER` writes line.json,
pump.json, rc.json, step.json and window.txt from the block benches that it runs at that corner (schematic), and
`make trim-table` reads them. tests/test_trim_table.py computes the table from them and fails when TRIM_BAND_RESET
in rtl/strobe_ctrl_pkg.sv differs or any judged row fails the table's checks.

The committed set comes from the model bench at tt, ss and ff on the design with C at 250 fF, with the open-loop
step bench fitting the cycle means of the pump's output. Its step points ran at the trims of the reset values {168,
114, 90, 66, 51, 45} (band 5 first), which the table from these inputs replaced with the committed {189, 126, 96, 70,
51, 47}. The table is not iterated further. Regenerate all
three corners when the line, detectors, pump or C change.
