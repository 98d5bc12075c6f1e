# Ring results

`rings.csv` and `frequencies.csv` are `build/rings/rings.csv` and `build/rings/frequencies.csv` of
`make rings`, copied by `make ring-cases`. `frequencies.csv` holds the closed-ring frequencies from
ngspice in the form of a measured-frequency file.

`sta/ring_sg13g2.log` and `sta/ring_sg13g2.dcalc` are the printed lines of `sta/chain.tcl` and its
`report_dcalc` file for `ring_sg13g2` at its accepted `loop_in` slews, from `make rings`
(`build/rings/ring_sg13g2/sta`). The absolute folder of the `dcalc` line is cut to the file name.
