# Design failures: layout

## rt_stack
- **Fingers of 20.8 um with the old floor plan: VDD18 and VB shorted (LVS), DRC clean.** Cause:
  the finger width sets each well's height (9.6 um taller at 20.8 than at 16), but the device
  region's edge (46.5 um) and the periphery's heights were fixed numbers, so the upper wells
  reached into the supply rings. G3's metal4 line down the right side, which runs between the
  outer bars of P3 and P2, then crossed the VDD18, VB and BYPI rings on metal4. The shapes merged
  into one net, so DRC found nothing wrong (checked on the GDS with gdstk: the G3 line overlapped
  the three rings above and below the axis). Fix: the device region's edge is taken from the
  wells' n-well rings (EDGE_Y), the periphery's heights from the wells' mid-height (Y_RES) and the
  tap straps from FW; `signoff run signoff/rt_stack.toml` passes (302.20 x 141.40 um).
