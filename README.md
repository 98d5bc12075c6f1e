# buoy-trip

buoy-trip characterises standard cells of sky130_fd_sc_hd, sky130_fd_sc_hdll and sg13g2_stdcell with ngspice 45 and writes Liberty (NLDM) whose every number is measured at the trip points that the kit's own Liberty header declares. It serves the correlation of ring-oscillator and cell-chain silicon with sign-off across kits whose thresholds differ. The reference manual is [doc/manual.rst](doc/manual.rst) and the review of the plan is [doc/design_review.rst](doc/design_review.rst). The Python package `buoytrip` has one subpackage per stage of the flow, and the manual's section Layout is the reference for what each module holds.

## Set-up on a fresh machine

The machine must carry ngspice 45, OpenSTA (`sta`), Yosys 0.69, Icarus Verilog 13 (`iverilog` and `vvp`), Magic 8.3, netgen 1.5 and the sign-off command `signoff` on PATH, and `PDK_ROOT` must name the folder that holds `sky130A`, `sky130_fd_sc_hdll` and `ihp-sg13g2`.

Characterise the default cells, every sky130 one also on the netlist that Magic extracts from the kit's layout, and write the libraries and their Verilog models:

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && make -j"$(nproc)" models PYTHON=.venv/bin/python

Pass the tests (characterisation, with CI's fixed sample of extracted cells in place of all of them, sign-off of every library and its Verilog models, the datasheets, the pin capacitance checks, the Yosys mapping check, the chains of the threshold extension against ngspice, the SDF of every chain read back by OpenSTA and run in Icarus, the rings against write_path_spice and the closed ring in ngspice, pytest, and the list of open items):

    make test PYTHON=.venv/bin/python

`make test` builds the models it needs itself; `.ci/run` runs it in a clean clone. The libraries are written to `build/liberty/buoytrip_KIT__CORNER.lib`. Cells measured under a variant header of `tests/cases/headers` (the `[variants.NAME]` tables of `cells/KIT.toml`) go to `build/liberty/buoytrip_KIT__CORNER__variant_NAME.lib`. The sky130 cells of the `[extracted]` tables are also characterised on the netlist that Magic extracts from the kit's GDS (devices and capacitance, no resistance; scripts in `magic/`), each checked by netgen against the plain netlist, and written to `build/liberty/buoytrip_KIT__CORNER__extracted.lib`; `make test` extracts only the table's `sample`, CI's fixed sample. `make chains` and `make rings` run the sky130 chains and rings whose cells are extracted a second time, on the extracted libraries and netlists (`build/chains_extracted`, `build/rings_extracted`, whose ring table keeps the plain figures beside the extracted ones). Every chain and ring net carries a wire of met1 or Metal1, written as SPEF from the kit's technology LEF (`build/chains/NAME/sta/NAME.spef`) and as the same RC line in every ngspice deck. `make chains` times the chains of `rings/chains.toml` with OpenSTA and the project's threshold extension and holds them to ngspice, in the project's own chain deck and in the deck that OpenSTA's `write_path_spice` exports. Seven paths of the short sg13g2 chains and the rising path of `threshold_fo4_sg13g2` miss the specification's 10 % bound and stand in `signoff/pending` with their figures (see the manual, Short chains and Mixed chains). Other paths on which a small sg13g2 cell drives inv_4 A pins can miss as well (manual, Short chains). The check fails for a path that misses without its row, and for a row whose path holds. `build/verilog/LIBRARY.v` holds one module with a specify block per cell of each library. `make sdf` writes the SDF of every chain of `rings/chains.toml` to `build/sdf/NAME/NAME.sdf`, with negative net delays folded into the next cell and every fold listed in `NAME.folds.csv`. `make rings` predicts the period of every ring of `rings/rings.toml` from `report_dcalc` and holds it to the ring's `write_path_spice` laps and to the closed ring in ngspice (`build/rings/rings.csv`). `make datasheets`, after `make signoff`, writes a datasheet of every written cell to `build/datasheets/LIBRARY/CELL.pdf`, with a PNG and a CSV of each page beside it; `doc/datasheets/` holds one sample per kit.

Measured ring frequencies are compared with the predictions by

    python3 -m buoytrip correlate --measured FREQUENCIES.csv

where the file has the columns `ring`, `corner` and `frequency_mhz`. It writes `build/rings/correlation.csv`, with each ring's error against the STA prediction and against its closed ring in ngspice (see the manual, Measured frequencies). Silicon carries the layout's capacitance, so a sky130 ring is best compared with the extracted predictions: `--predicted build/rings_extracted/rings.csv --out build/rings_extracted/correlation.csv`.

## Sign-off

The project needs the installed `signoff` command. `make test` runs `signoff run` on `signoff/hd.toml`, `signoff/hdll.toml` and `signoff/sg13g2.toml`, on the variant libraries' `signoff/hd_r30f70.toml`, `signoff/hdll_r70f30.toml` and `signoff/sg13g2_r70f30.toml`, and on the extracted libraries' `signoff/hd_extracted.toml` and `signoff/hdll_extracted.toml` (`parasitics = "c"`: sign-off extracts the kit's layout on its own and holds the kit median to 10 %), each whole. After `make models`, `make signoff` runs `signoff/hd_extracted_all.toml` in place of `signoff/hd_extracted.toml`, on every extracted hd cell. Only a last line of `SIGNOFF PASS` is signed off. Sign-off compares pin capacitance only roughly, so `make capacitance` holds four input pins to a constant-current simulation of its own that drives each pin from rail to rail, and checks that rise and fall capacitance agree within 0.5 % on every written pin (see the manual). The pins that miss that split stand in `signoff/pending` with their figures. The specification's limits are the locked `signoff/*.limits.toml` files, copied unchanged, which `signoff lock` compares.

Everything that the specification asks for and that is not built or not met yet stands in `signoff/pending`, one row each with its reason. `make pending` prints it, and `make test` prints it last.

## Packages

The Python package needs numpy, sympy and matplotlib (the datasheets, drawn with its Agg backend), and the tests need pytest, all from PyPI. No package named in the specification is missing here.
