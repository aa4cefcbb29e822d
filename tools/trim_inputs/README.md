# trim inputs

Generated files: `benches/model.py --corner CORNER --trim-inputs tools/trim_inputs/CORNER` writes line.json,
pump.json, rc.json, step.json and window.txt from the block benches that it runs at that corner (schematic), and
`make trim-table` reads them. tests/test_trim_table.py computes the table from them and fails when TRIM_BAND_RESET
in rtl/strobe_ctrl_pkg.sv differs or any judged row fails the table's checks.

The committed set comes from the model bench at tt, ss and ff on the design with C at 250 fF, whose step points ran
at the trims of the first regenerated values {160, 108, 84, 62, 47, 42} (band 5 first), which were never
committed; the table from them gives the committed reset values. Regenerate all three corners when the line, detectors, pump or C change.
