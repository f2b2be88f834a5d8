# Failures met while drawing rt_stack (layout/rt_stack.py)

- Butted p+ strips 0.29 um from the gates: Magic's poly.6 wants a butted MV p-tap at least 0.3 um
  from an MV nMOS gate. Fix: the n+ bands beside each butted strip are 0.30 um.
- A p+ ring that ran on past the rows' n+ ends (butted along the row, free beyond it): psd.5a at
  each corner. Fix: the row ends' butted p+ ends flush with the n+, like the inner strips; the
  p+ rows above and below stand apart.
- Transmission gate's middle strip (VB) drawn with its metal1 down into the bar that joins the
  outer strips (CT): LVS found VB shorted to every tap. Fix: in the helper, odd strips' metal1
  stops at the diffusion; they leave on metal2.
- Strips chosen by a float remainder (x / pitch % 2): two of the G3 bypass's strips came out
  unconnected (LVS: two extra devices). Fix: chosen by index.
- The schematic's estimated wire loads (ideal capacitors) fail signoff's LVS of a drawn block.
  Fix: removed from circuits/rt_stack.spice; the extraction now carries the wiring.
- Open: on the extracted netlist the wells' junctions count twice (Magic's plain 120 aF/um^2 area
  capacitors and rt_wells beside the block): +145 fF at T at tt (632 against 487 fF at VB =
  VDD18). Either rt_wells goes when the extracted block is simulated, or a netlist without
  Magic's well capacitors is signed off (`extracted` key).
- Not a layout fault: the window VB = VDD18 to VDD18 + 0.5 V gives a C ratio of 1.0675 at ff_hot
  on the schematic (1.0687 extracted), since the C minimum lies near VDD18 + 0.1 V there; the
  block's row is 1.05.
