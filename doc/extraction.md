# Extraction

The netlists in `netlists/` are extracted from the kit's layouts with Magic 8.3, one
process a cell, by `python3 -m wotau extract`. Each netlist holds the cell's devices as
Magic extracts them, a resistor network from Magic's `extresist`, and the capacitors of
Magic's lumped (C-only) extraction of the same layout. Its ports are in the kit's SPICE
order, and its first lines name the generator and say how the resistors and capacitors
were made. signoff's `liberty` check matches the netlist against the kit's schematic, so
the netlist that is characterised is the one that is judged.

## Magic runs

`decks/extract.tcl` runs on a copy of the kit's `.mag` in `build/extract/<cell>/`:

| step | commands | output |
|---|---|---|
| devices and lumped parasitics | `extract all` | `<cell>.ext` |
| C-only netlist | `ext2spice lvs`, `ext2spice cthresh 0`, `ext2spice extresist off`, `ext2spice -f ngspice` | `<cell>.conly.spice` |
| resistor network | `ext2sim labels on`, `ext2sim`, `extresist tolerance 10`, `extresist all` | `<cell>.res.ext` |
| RC netlist | `ext2spice lvs`, `ext2spice cthresh 0`, `ext2spice extresist on`, `ext2spice -f ngspice` | `<cell>.spice` |

The same deck runs a second time in `build/extract/<cell>/ideal-metal/` with a copy of
the kit's technology file in which every metal layer has a sheet resistance of zero.
Both runs give the same devices with the same terminal names, which the extraction
checks, so each net can take its resistors from either run.

Magic runs with address-space randomisation off, and the coupling capacitors of the
`.ext` file are sorted before `extresist` reads them, so a rerun gives the same netlist
byte for byte.

## Capacitors

`extresist` gets the capacitance of the RC netlist wrong in two ways. It moves every
coupling capacitor of a net it splits to the substrate, at both ends, and `ext2spice`
still writes the couplings of a net whose name a subnode keeps, which is every port. A
port therefore carries its couplings to VGND, VPWR and VPB twice, while an internal net
lacks its own substrate capacitance and loses its couplings to other signal nets. On
`sky130_fd_sc_hd__dfxtp_1`, Q had 0.576 fF where the C-only total is 0.374 fF, and the
master latch's cross-coupling from a_466_413 to a_634_159 (0.240 fF) was grounded at
both ends.

The written netlist therefore takes every capacitor from the C-only netlist:

- A capacitor between a signal net and a supply, a well or the substrate is spread over
  the signal net's subnodes in proportion to the substrate capacitance that `extresist`
  gave each subnode. Its other end is the supply's port node.
- A capacitor between two signal nets stays a coupling. It is spread the same way over
  the subnodes of the net first in name order and tied to the other net's heaviest
  subnode.
- A capacitor between two supplies is spread over the supply first in the order VPWR or
  VGND, then VPB, then VNB, and tied to the other's port node.

Before a netlist is written, every net's total capacitance and every coupling between
two nets is summed back from the placed capacitors and compared with the C-only netlist.
Each must agree within 0.5% of the C-only figure or 0.005 fF, whichever is larger. A net
of the RC netlist that the C-only netlist lacks, or a capacitor value that cannot be
read, also stops the extraction, and no netlist is written for that cell.

## Resistors

`extresist` builds a network for every net, from the port or label point to each device
terminal, from the sheet resistance of each layer and the resistance of each contact in
Magic's technology file. The resistors model seven kinds of material: the licon contact
to diffusion (185 ohm to n diffusion and 585 ohm to p diffusion a cut), diffusion (120
and 197 ohm a square), poly with its licon contact (48.2 ohm a square, 152 ohm a cut),
local interconnect (12.8 ohm a square), the mcon contact (9.3 ohm a cut), metal 1 (0.125
ohm a square), and the wells (n-well 950 ohm a square, p-well 4.4 kohm a square).

Which of these a placed cell sees is decided class by class below, from the device
models, the cell's own abstract (its LEF) and the technology file. This rule was
written before any comparison of a variant with the kit's tables was read, and the
netlists follow it whichever variant agrees best with the kit.

### The rule

| class | signal nets | VPWR and VGND | VPB and VNB |
|---|---|---|---|
| licon to diffusion | kept | kept | none in these cells |
| diffusion | kept | kept | none in these cells |
| poly and licon to poly | kept | none | none |
| local interconnect | kept | kept | none |
| mcon | kept | kept | none |
| metal | kept | zero (the rail is the pin) | none |
| n-well and p-well | none | none | one node (the well is the pin) |

**The rails are the pins.** The cell's LEF gives VPWR and VGND as metal 1 rectangles
across the full width of the cell with `SHAPE ABUTMENT`: the rail abuts the next cell
along the row and is fed along its length by the power grid, not from the one label
point that a single-cell extraction starts from. The metal 1 of the rail is therefore
the port, and VPWR and VGND take their network from the ideal-metal run. The mcon,
local interconnect, licon and diffusion between the rail and each device stay, because
every placement of the cell has them.

**The wells are the pins.** The LEF gives VPB as the whole n-well of the cell and VNB as
its p-well rectangles. These cells hold no taps of their own; the wells are tied along
the row by tap cells. The network that `extresist` builds from the VPB and VNB labels
through 1.2 to 2.7 kohm to each device body describes a feed that a placed cell does not
have, and the body bias that the Liberty's `pg_pin` groups state applies to the whole
well. VPB and VNB are therefore written as one node each. The device models hold their
own body network (`rbodymod = 1`, with `rbpb`, `rbdb` and `rbsb` of 50 ohm), which
stays.

**Poly, local interconnect and metal on signal nets stay.** The models have no gate
resistance (`rgatemod = 0`), and no device model holds the wiring of the cell.

**Contacts and diffusion are kept as Magic gives them, because the rule cannot be
settled.** The models (BSIM4, `rdsmod = 0`) carry one series resistance, `rdsw`, in the
channel current: 66 ohm um for `sky130_fd_pr__nfet_01v8` and 532 ohm um for
`sky130_fd_pr__pfet_01v8_hvt` at tt. Their extrinsic source and drain resistance is
`rsh` times `nrs` or `nrd`, and it is zero, because the extracted devices carry no
`nrs` or `nrd`. So the models add no contact or diffusion resistance of their own.
Whether the fit that gave `rdsw` was made on test devices whose contacts and diffusion
it then absorbed cannot be read from the model files, the layout or the technology
file. If it was, Magic's licon and diffusion resistors count that resistance a second
time. Until that is known, they stay.

### Variants

Four other netlists of each cell can be built from the same runs, to show what each
part of the rule moves: the netlist before the C-only capacitors (Magic's RC netlist as
`ext2spice` writes it), the C-only capacitors on the whole `extresist` network, the same
with every resistor of VPWR, VGND, VPB and VNB shorted, and the C-only netlist with no
resistor at all. `scripts/extraction_variants.py` builds them and measures the CK-to-Q
tables of all six cells on each.
