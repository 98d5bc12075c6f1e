# Exported path decks

OpenSTA's `write_path_spice` output of one path each, as `make chains` and `make rings` write it
under `build/chains/NAME/paths` and `build/rings/NAME/paths`, with the stub file that OpenSTA was
given. The absolute folder of the model include is cut to the file name, which is all that
`buoytrip.paths.path_spice` reads.

| file | path |
|---|---|
| `kit_hdll_rise.sp`, `kit_hdll_rise.subckt`, `kit_hdll_stubs.sp` | `kit_hdll` from a rising edge at `in`, written before the nets carried wires, so every net is a short |
| `kit_hdll_wired_rise.sp`, `kit_hdll_wired_rise.subckt` | the same path with the RC line of every wired net from the chain's SPEF (the stub file is `kit_hdll_stubs.sp`) |
| `ring_sg13g2_wired_rise.sp`, `ring_sg13g2_wired_rise.subckt` | the rising lap of `ring_sg13g2` with the RC line on every net, from the same `make rings` run as `../rings/sta` |
