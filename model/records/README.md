# The model's parameter records

One JSON file a locked corner, written by the model bench (model/bench.py) into its run folder as
model_params.json and copied here; model/records.py and the datasheet's curves read them (the
logic's bench runs the block decks itself). Made on 2026-12-26: copied from the model bench's run
folders (build/signoff/reactancetrim/spec/model/CORNER/) of the whole sign-off run of commit
e3bb1bb (`.ci/run` on a clean clone), the same bench and corners that `make model-params` runs.

Each holds the tank (L, the fixed, bank and chain parts of C and G, VB against the fine code),
the decision (the detector's VDET against amplitude, the hold's pedestal, the comparator's
offset, the settling residue), the drive, VDD18 and one chain device's C-V, all from the bench's
block decks at that corner (schematics, rt_stack as extracted, each well junction once, its
fingers as copies).
