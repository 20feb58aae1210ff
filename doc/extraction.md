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

The same deck runs three times more, each time with a copy of the kit's technology file
in which some classes of resistor have a resistance of zero: metal alone
(`build/extract/<cell>/ideal-metal/`), licon to diffusion and diffusion
(`ideal-contacts/`), and those two with metal (`ideal-contacts-and-metal/`). The runs give the same devices, which the
extraction checks, so each net can take its resistors from any of them.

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
both ends (`reports/extraction/capacitance.md`, by `python3 scripts/extraction_report.py`
at commit d020e0f, against the netlists of commit b5ff977).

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
models that the characterisation simulates, the cell's own abstract (its LEF) and the
technology file. The netlists follow this rule regardless of which variant agrees best
with the kit.

### The rule

| class | signal nets | VPWR and VGND | VPB and VNB |
|---|---|---|---|
| licon to diffusion | zero, kept on bare nets | zero | none in these cells |
| diffusion | zero, kept on bare nets | zero | none in these cells |
| poly and licon to poly | kept | none | none |
| local interconnect | kept | kept | none |
| mcon | kept | kept | none |
| metal | kept | zero (the rail is the pin) | none |
| n-well and p-well | none | none | one node (the well is the pin) |

A bare net is one on which a device whose model has no source or drain resistance of
its own (`sky130_fd_pr__special_nfet_01v8`) has its source or drain. Each cell has six
such nets, the nodes around its four clocked latch devices; every rail is free of them.
Each net takes its network from the Magic run whose zero classes are the rule's for it:
signal nets from the ideal-contacts run, rails from the run with licon, diffusion and
metal of no resistance, bare nets as extracted.

**The models hold the source and drain resistance.** The characterisation simulates the
kit's continuous models (`libs.tech/combined/continuous/models_fet.spice`).
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` there are subcircuits whose
defaults are `nrd = nrs = 0.14/w`, described in the file as the distance from the middle
of the contact to the gate, with a sheet resistance `rsh` of 89.1/w + 443.5 ohm (n) and
361/w + 1489 ohm (p) a square. The extracted devices carry no `nrd` or `nrs`, so the
defaults apply. For a 0.42 um pfet that is 783 ohm in its source. Magic's diffusion
resistors model the same diffusion, from the contact to the gate, and would count it a
second time, so they are left out wherever the model holds it.

The licon contact itself is a different matter. The model's `nrs` starts at the middle
of the contact, so it covers the diffusion beyond the contact, and which part of the
model holds the contact's own resistance, if any does, has not been settled here. Leaving
Magic's licon resistor out therefore rests on the magnitudes alone: the model's 783 ohm is about what Magic gives from VPWR to the source
of such a device with the contact included (the licon of 585 ohm and the diffusion
beyond it). If the model's figure stands for the diffusion alone, the netlists lack up
to one contact (585 ohm a cut to p diffusion, 185 ohm to n diffusion) in each source and
drain, and their delays are short by that share.
`sky130_fd_pr__special_nfet_01v8` comes from the discrete model file
(`sky130_fd_pr__special_nfet_01v8__tt.pm3.spice`), whose defaults are `nrd = nrs = 0`:
on its nets Magic's licon and diffusion resistors stay. The other devices on a bare net
then see theirs twice; that is the rule's known error, listed in `signoff/pending`.
`wotau.extract.holds_sd_resistance` reads each model's defaults from the kit's files.

**The rails are the pins.** The cell's LEF gives VPWR and VGND as metal 1 rectangles
across the full width of the cell with `SHAPE ABUTMENT`: the rail abuts the next cell
along the row and is fed along its length by the power grid, not from the one label
point that a single-cell extraction starts from. The metal 1 of the rail is therefore
the port. The mcon and local interconnect between the rail and each device stay,
because every placement of the cell has them.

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

### How the rule was reached

A first version of this rule (commit 0159083) kept the licon and diffusion resistors of
every net, as unsettled. It read the source and drain resistance of
`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` from their discrete files
under `libs.ref/sky130_fd_pr/spice/`, whose `rsh` is 1 ohm a square and whose `nrd` and
`nrs` default to zero. The characterisation does not include those two files; of the
discrete files it includes only those of the special latch devices. That version was
written after the flow check of the earlier netlists had been read (a kit median of
9.08% for delays and slews, the row "before" under Variants), though before any
variant's kit comparison, and its netlists were characterised in full (variant "first rule" in
`reports/extraction/variants.md`). The revision came after those comparisons had been
read. Its reason is the continuous model file above, which alone settles the question,
and it would stand whatever the comparison.

### Variants

Other netlists of each cell can be built from the same runs, to show what each part of
the rule moves: the netlist before the C-only capacitors (Magic's RC netlist as
`ext2spice` writes it), the C-only capacitors on the whole `extresist` network, the same
with every resistor of VPWR, VGND, VPB and VNB shorted, the C-only netlist with no
resistor at all, the first rule, and licon, diffusion and metal of no resistance on
every net. `scripts/extraction_variants.py` builds them and measures the
CK-to-Q tables of all six cells on each.

`python3 scripts/extraction_variants.py --skip-runs` at commit 95bfb03 gathered the runs
listed in `reports/extraction/variants.md`. Over the six cells, the median signed error
of each CK-to-Q table against the kit's, and the median |error| of all four, which
signoff's `reference` bounds to 10%:

| variant | cell_rise | cell_fall | rise_transition | fall_transition | median \|error\| |
|---|---|---|---|---|---|
| before | +4.9% | +4.2% | +26.0% | +12.0% | 9.08% |
| whole network | +10.1% | +10.4% | +25.7% | +14.3% | 14.01% |
| supplies shorted | +5.1% | +5.0% | +12.8% | +3.4% | 6.66% |
| no resistors | +3.3% | +3.3% | +9.4% | +1.0% | 5.16% |
| first rule | +10.5% | +10.9% | +24.6% | +12.4% | 13.15% |
| licon, diffusion and metal ideal everywhere | +4.2% | +4.4% | +11.0% | +2.5% | 5.74% |
| rule | +4.6% | +4.7% | +11.2% | +2.7% | 6.03% |

The licon and diffusion resistors are what move the tables most: the first rule, which
kept them, lies near the whole network, and the rule lies near the variant without them
anywhere. The rise transitions stay slower than the kit's on every variant, by 9.4% at the median
even with no resistor at all.
