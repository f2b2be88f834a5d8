# The model's parameter records

One JSON file a locked corner, written by the model bench (model/bench.py) into its run folder as
model_params.json and copied here; model/records.py and the datasheet's curves read them (the
logic's bench runs the block decks itself). Made on 2026-12-24:

- params_tt.json: `signoff sim signoff/reactancetrim.toml model --corner tt` on a working tree
  whose configuration then held the model bench (the bench's code as committed later in
  2a1b105, less the printed warp figure's formula and comments).
- params_ss_cold.json, params_ff_hot.json: `signoff sim signoff/records/model.toml model --corner
  ss_cold,ff_hot -j 2`, the command that `make model-params` then ran for all three corners
  (that configuration, the macro's with the model bench added, was folded into
  signoff/reactancetrim.toml on 2026-12-25; the block decks that give these records did not
  change).

Each holds the tank (L, the fixed, bank and chain parts of C and G, VB against the fine code),
the decision (the detector's VDET against amplitude, the hold's pedestal, the comparator's
offset, the settling residue), the drive, VDD18 and one chain device's C-V, all from the bench's
block decks at that corner (schematics, rt_stack as extracted).
