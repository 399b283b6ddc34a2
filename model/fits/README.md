# Fitted parameters

Generated files: each `<corner>.json` is the `params.json` that the model bench writes at that
corner (`signoff sim signoff/lynpll.toml model --corner <corner>`, file
`spec/model/<corner>/params.json` of its run folder), copied here unchanged. The block decks ran
on the drawn ring's extraction and the other blocks' schematics. They feed `model/pump_table.py`, which generated the logic's default pump
table in `rtl/lynpll_pump_table.svh`, and the logic bench, which closes the logic around the
time-domain loop at the tt fit. The files in the tree come from the runs
`build/signoff/msim_tt4`, `msim_ss5` and `msim_ff5`, with the pump's 3 um steering pair and
device bypass off in the block decks.

