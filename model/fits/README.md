# Fitted parameters

Generated files: each `<corner>.json` is the `params.json` that the model bench writes at that
corner (`signoff sim signoff/lynpll.toml model --corner <corner>`, file
`spec/model/<corner>/params.json` of its run folder), copied here unchanged. The block decks ran
on the drawn ring's extraction and the other blocks' schematics. They feed `model/pump_table.py`, which generated the logic's default pump
table in `rtl/lynpll_pump_table.svh`, and the logic bench, which closes the logic around the
time-domain loop at the tt fit. The files in the tree come from the runs
`build/signoff/msim_tt4`, `msim_ss5` and `msim_ff5`, with the pump's 3 um steering pair and
device bypass off in the block decks. The pump and detector have changed since
those runs (wider detector devices, the pump's cascoded floor and drain-switched code legs, see
`doc/pump.md`). The model bench fits its own parameters at every run and holds every model row
with the table as it stands (run `build/signoff/new_model2`), so the files and the table were not
regenerated: the generator on the new fits moves nine entries to code 4, which the lock-point
benches would then have to take in.

## Band tables at the temperature ends
Generated files: each `ring_ends/<corner>_<T>C.json` gives every band's frequency at vbot, vmid and
vtop and its 64-cycle vmid count, written by `model/ring_tables.py` from the tuning points that
the ring bench printed at that corner and temperature end (its `run.log`). The files in the tree
come from the ring bench's folder of the clean-clone CI run of 4ceea9d (drawn ring's extraction),
and each file names its source. The logic bench's blend and drift walks read them, and
`model/band_guard.py` fits the band choice's default guard table (`rtl/lynpll_band_guard.svh`)
from them. `make ring-tables` runs the ring bench and writes both again.
