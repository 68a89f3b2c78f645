# csdac9 cell layouts

blocks/csdac9/layout.py draws the three cells of csdac9 that have a layout so far, from build/sizing.json and the cusplace primitives. `make` runs it and writes build/gds/. The top cell csdac9 waits for the unit array and the router.

## Cells

| Cell | Contents | Ports on metal |
|---|---|---|
| csdac9_seg | one M1 segment (two fingers) in an n-tap ring | DRAIN on met2, GATE and VDD on met1 |
| csdac9_slice | M2, M3, M4 and the two driver pfets in an n-tap ring, the two driver nfets in a p-tap ring | VBC, CASCODE_SOURCE, D, OUTP, OUTN on met2, VDD and VSS on met1 |
| csdac9_bias | four M2R, M6, M5 and M7 in an n-tap ring, M8 and M9 in a p-tap ring | VBP, VBC, CASCODE_SOURCE on met2, VDD and VSS on met1 |

## How a cell is drawn

- Each transistor is one cusplace.device.mos primitive. Its sources meet on a met1 rail below the diffusion, its gates on a met1 rail above it, and its drains on a met2 bar across the middle.
- The PMOS devices stand in one row inside an n-tap guard ring, whose n-well and HVI cover the whole row. The NMOS devices stand in a second row inside a p-tap ring.
- A source on the supply runs straight down on met1 to its ring.
- Every other terminal is carried sideways on its own layer into a lane beside its device, lifted by a via stack to met3, and taken down (PMOS row) or up (NMOS row) to the channel between the two rings. The channel holds one met2 track for each net, and each port is labelled on its track.
- Lanes are 0.67 um apart. The lanes of the two rows never share an x position, so a PMOS lane and an NMOS lane cannot meet in the channel.

## Results

From `signoff run signoff/csdac9.toml` on the build of `make`:

| Cell | Area um^2 | Wiring capacitance fF | DRC | LVS | Extraction |
|---|---|---|---|---|---|
| csdac9_seg | 227.43 | 39.6 | clean | 1 device, 3 ports | pass |
| csdac9_slice | 663.18 | 86.2 | clean | 7 devices, 7 ports | pass |
| csdac9_bias | 3435.2 | 393.4 | clean | 9 devices, 5 ports | pass |

DRC is the kit's KLayout deck and Magic's full rules. LVS compares sizes, so the drawn W, L and fingers are the sizing's.

## Limits of this first version

- One track per net keeps the channel free of crossings but makes it taller than it needs to be.
- csdac9_seg carries its own ring, so it is signed off alone. The unit array will place the same device inside one ring around the whole array.
