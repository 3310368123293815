# Layout of bgr_core and chop_ota

The two precision blocks of the loop are drawn by one klayout.db script, `layout/core.py`, from the
kit's SG13_dev PCells (npn13G2, rsil, nmosHV, pmosHV, cmim, ptap1, ntap1), one instance at a time,
with straight wires between them. Each cell goes to its own GDS; `layout/picture.py` renders the
pictures below. Both cells match their schematics in `analog/` device for device.

    $PYTHON_EXE layout/core.py build/layout       # build/layout/bgr_core.gds, build/layout/chop_ota.gds
    $PYTHON_EXE layout/picture.py build/layout doc  # doc/layout_bgr_core.png, doc/layout_chop_ota.png

The script writes the same bytes on every run (no GDS time stamps).

## Wiring scheme

In the transistor and npn rows every terminal rises on a short Metal2 stub to a horizontal Metal3
track; a net that leaves its group of tracks lands with a Via3 on a vertical Metal4 bus. The
resistor heads of bgr_core reach Metal2 tracks on Metal1 instead. Ports are labelled on their
Metal4 bus near its top end (Metal4 text and pin, datatypes 25 and 2). Metal1 is used only inside
devices and for short straps, Metal5 and TopMetal1 only for the Miller capacitor.

## bgr_core

![bgr_core](layout_bgr_core.png)

The 12 x 12 npn13G2 array sits at the lower left, the seven Metal4 buses to its right, and the rsil
array of 23 vertical units at the right edge.

| part | arrangement |
|---|---|
| npn13G2 array | 144 single-emitter devices in 12 rows of 12 at 6.3 x 6.71 um pitch, neighbouring substrate rings shared |
| array groups | Q1 32, Q2 64, Q3 32, Q4 8, dummies 8 (D, on VSS); map below |
| rsil array | `D B B A B B A B B A B A B A B B A B B A B B D` at 1.5 um pitch, A = R1 (7 units), B = R2 (14 units), D = dummy |
| resistor units | w = 0.5 um, straight, as in the schematic: R1 l = 110 um, R2 l = 109 um; the dummies take R2's 109 um |
| substrate ties | one ptap1 at the start of each array row, on VSS |
| size | 128.7 x 122.0 um; 15696.5 um2 is bgr_core.area_um2 of `signoff run signoff/bgr_core.toml` |

The array map, rows from bottom to top (the map is the same read from the top):

    D  Q2 Q3 Q2 Q2 Q3 Q3 Q2 Q2 Q3 Q2 D
    Q2 Q4 Q2 Q3 Q2 Q2 Q2 Q2 Q3 Q2 Q4 Q2
    Q3 Q2 Q2 Q4 Q3 Q2 Q2 Q3 Q4 Q2 Q2 Q3
    D  Q2 Q3 Q1 Q1 Q1 Q1 Q1 Q1 Q3 Q2 D
    Q2 Q3 Q1 Q2 Q1 Q1 Q1 Q1 Q2 Q1 Q3 Q2
    Q2 Q3 Q2 Q1 Q2 Q1 Q1 Q2 Q1 Q2 Q3 Q2
    Q2 Q3 Q2 Q1 Q2 Q1 Q1 Q2 Q1 Q2 Q3 Q2
    Q2 Q3 Q1 Q2 Q1 Q1 Q1 Q1 Q2 Q1 Q3 Q2
    D  Q2 Q3 Q1 Q1 Q1 Q1 Q1 Q1 Q3 Q2 D
    Q3 Q2 Q2 Q4 Q3 Q2 Q2 Q3 Q4 Q2 Q2 Q3
    Q2 Q4 Q2 Q3 Q2 Q2 Q2 Q2 Q3 Q2 Q4 Q2
    D  Q2 Q3 Q2 Q2 Q3 Q3 Q2 Q2 Q3 Q2 D

Each group of the array (Q1, Q2, Q3, Q4, dummies) is symmetric about the array's centre under
mirror in both axes, so their centroids coincide. No row holds more than three of the nets VA, Q2C,
Q3C and VBE, each on its own Metal3 track above or below the row. Every device has its collector
strapped to its base on Metal1 beside the emitter; the emitters sit on a Metal3 ground track that
runs through the middle of each row. The two series chains are interdigitated about the middle of the resistor array and
closed head to head on Metal2 tracks above and below it; R1 runs from VB at the top to Q2's
collector at the bottom, R2 from VBG at the bottom to Q3's collector at the bottom. All units
start at one bottom edge, so the top heads of R2 and the dummies sit 1 um below those of R1; each
Metal1 strap reaches down to its own unit's head. The end dummies have both heads on VSS.

| port | metal | x, y of label (um) |
|---|---|---|
| VSS | Metal4 | 74.0, 108.7 |
| VA | Metal4 | 76.0, 108.7 |
| VBE | Metal4 | 78.0, 108.7 |
| VB | Metal4 | 84.0, 108.7 |
| VBG | Metal4 | 86.0, 108.7 |

## chop_ota

![chop_ota](layout_chop_ota.png)

Six device rows on the left, bottom to top: the chopper switches with the power-down clamps and
the Miller stage, two rows of the NMOS load, two rows of the PMOS input pair, and the bias mirror
with the power-down pull-ups. The Metal4 buses stand to their right and the 60 x 60 um cap_cmim at
the right edge. Below each row is a channel of Metal3 tracks for its sources, drains and ties;
gates rise into the channel above. In every channel the gate tracks lie under the source and drain
tracks, so no two stubs cross.

| part | arrangement |
|---|---|
| input pair rows (PMOS 4/10 um) | `M1A M2A - M2B M1B` over `M2C M1C - M1D M2D`, one shared NWell |
| load rows (NMOS 4/8 um) | `M3A M4A - M4B M3B` over `M4C M3C - M3D M4D` |
| switch row | `SO4 SO1 SO3 SO2 SI1 SI2 SI3 SI4 PD2 PD3`, identical 0.5/0.5 um units at 2 um pitch, then M6A, M6B |
| bias row | `MB1 MT ML MB2` (diodes at the ends), then PD1, PD4 |
| drain buses | D1 at x = 10.53 um, over the drains of M3A and M1A; D2 at x = 14.65 um, over the drains of M4A and M2A; Metal4, 0.4 um wide |
| ties | ntap1 (1 x 1 um) at both ends of each PMOS row and in the middle (`-` above) of the pair rows; ptap1 at both ends of each NMOS row and in the middle of the load rows |
| Miller capacitor | cap_cmim 60 x 60 um: Metal5 plate on O1, TopMetal1 plate on OUT |
| size | 150.3 x 76.3 um, of which the capacitor takes 61.2 x 61.2 um; 11468 um2 is chop_ota.area_um2 of `signoff run signoff/chop_ota.toml` |

Each side of the pair and of the load is four series units in a two-row common centroid: each side
has one unit in each of the four columns and two in each row, so both sides share one centroid.
Sources, drains and gates are joined on tracks, which lets the series order ignore the placement.

The drains D1 and D2 do not go to the bus field. Each has its own short Metal4 bus standing among
the devices, over the drain columns of its load and pair units, and the four output switches sit
directly below the two buses, so no drain track is longer than 2.5 um. The output chopper
recharges each drain from NG to O1 once a period, so the charge it moves grows with the drains'
whole capacitance, balanced or not (`failure_chop_ota_drain_capacitance.md`). The switch channel is
ordered `O1 OUT VSS NG VSS INP G1 G2 INN D1 D2` from the bottom: NG between two VSS shields, O1 and
OUT away from the drains. The clock and power-down buses stand together on the left, apart from
INP and INN, each of which lies between two quiet buses. The capacitor is kept off the transistors,
so no clock track runs under the O1 plate.

The couplings that the chopper swaps, in the extracted layout:

| net pair | coupling (fF) |
|---|---|
| D1 to NG, D2 to NG | 1.12, 1.01 |
| D1 to O1, D2 to O1 | 0.27, 0.19 |
| D1 to G2, D2 to G1 | 0.22, 0.11 |
| D1 to G1, D2 to G2 | 0.21, 0.29 |
| D1 to D2 | 1.18 |
| D1, D2, all wiring | 6.84, 6.51 |
| PH1 to O1, PH2 to O1 | 0.18, 0.18 |
| PH1 to NG, PH2 to NG | 0.26, 0.26 |
| PH1 to D1, PH2 to D1 | 0.06, 0.13 |
| PH1 to D2, PH2 to D2 | 0.12, 0.13 |
| PH1 to G1, PH2 to G1 | 0.23, 0.24 |
| PH1 to G2, PH2 to G2 | 0.23, 0.24 |
| PH1B to O1, NG, G1, G2 | 0.17, 0.26, 0.26, 0.26 |
| PH2B to O1, NG, G1, G2 | 0.16, 0.23, 0.22, 0.22 |

PH1B and PH2B couple to neither drain. These come from
`signoff extract signoff/chop_ota.toml chop_ota`: each figure is the sum of the C lines between the
two nets in `build/extracted/chop_ota.spice`. Before this arrangement the drains ran to the bus field
beside NG and O1 and carried 48.8 and 39.2 fF.

| port | metal | x, y of label (um) |
|---|---|---|
| PH1B | Metal4 | 58.5, 74.7 |
| PH2B | Metal4 | 60.1, 74.7 |
| PH1 | Metal4 | 61.7, 74.7 |
| PH2 | Metal4 | 63.3, 74.7 |
| PD_H | Metal4 | 64.9, 74.7 |
| PDB_H | Metal4 | 66.5, 74.7 |
| VDD | Metal4 | 68.1, 74.7 |
| INP | Metal4 | 69.7, 74.7 |
| VSS | Metal4 | 71.3, 74.7 |
| INN | Metal4 | 72.9, 74.7 |
| IB | Metal4 | 74.5, 74.7 |
| OUT | Metal4 | 84.1, 74.7 |

PH1B and PH2B drive no device in the schematic; their buses are labelled and connect to nothing.

## Results

Each cell has its own configuration of kind analog, `signoff/bgr_core.toml` and
`signoff/chop_ota.toml`, with the corners typ (tt, 3.3 V, 27 C), slow (ss, 2.7 V, -40 C, wcs) and
fast (ff, 3.6 V, 85 C, bcs), capacitance-only extraction, and one row on the block alone.

    $PYTHON_EXE layout/core.py build/layout
    signoff run signoff/bgr_core.toml
    signoff run signoff/chop_ota.toml

| check | bgr_core | chop_ota |
|---|---|---|
| drc (kit's KLayout deck, density and antennas not run) | no violation | no violation |
| lvs (Magic and netgen) | 141 devices and 5 ports match | 35 devices and 12 ports match |
| pex, wiring capacitance | 627.0 fF | 492.2 fF |
| spec row | dvbe_ratio | open_loop_gain |
| planted fault | bgr_core_npn_grid, caught by lvs | none |
| verdict | SIGNOFF PASS | SIGNOFF PASS |

The rows, simulated on the extracted layout by the same runs (per corner with
`signoff sim signoff/bgr_core.toml bgr_core_dvbe --corner C -j 2 --out DIR`, and the same for
`chop_ota_gain`):

| row | bench | limit | typ | slow | fast |
|---|---|---|---|---|---|
| dvbe_ratio | `benches/bgr_core_dvbe.sp`: (VA - VBE) / (kT/q ln 8), 5 uA into Q1's eight devices and 0.625 uA into Q4's eight | 0.99 to 1.05 | 1.0236 | 1.0124 | 1.0334 |
| open_loop_gain (dB) | `benches/chop_ota_gain.sp`: INP to OUT at 1 Hz, phases held in PH1, IB 1 uA, inputs at 0.7 V, 1 pF load | at least 80 | 90.11 | 90.36 | 90.26 |

The loop's chopped offset at typ without mismatch, with the extracted core and chop_ota in the
whole loop and the other blocks as schematics:

    signoff sim signoff/thermo.toml offset --corner typ --samples 0 -j 1 --out build/signoff/sym_offset

gives -0.067 mV (offset_mv), against -0.362 mV with the drains routed to the bus field and
-0.014 mV with chop_ota as a schematic, on the earlier 5 x 5 npn array. On the 10 x 12 array drawn now,
the `model` bench's offset run at typ without mismatch gives -0.068 mV, and the 30 seeds at slow in the
`.ci/run` of commit 3945027 gave -0.137 to -0.028 mV (mean +-3 sigma).

One device too many or too few in Q4 moves dvbe_ratio by about 6% (ln 9/8 or ln 7/8 over ln 8),
outside the window at every corner. The 80 dB keeps the static error between VA and VB under
0.1 mV for a 1 V move of the loop output. Neither bench runs mismatch.

## The extracted netlists

`signoff extract signoff/bgr_core.toml bgr_core` and `signoff extract signoff/chop_ota.toml chop_ota`
write `build/extracted/bgr_core.spice` and `build/extracted/chop_ota.spice` in a few seconds: flat,
with the schematic's port order and net names, devices and wiring capacitances. Extraction keeps
only what the layout shows, so the npn13G2 instances come out without the schematic's `selft=0`
and simulate with the kit's self-heating on. With 5 uA into Q1's eight devices this moves VA by
0.007 mV (dvbe_ratio 1.0236 extracted against 1.0237 on the schematic at typ). Whole-macro runs from zero current and at -40 C,
which the schematic's comment names, were not run on the extracted core.

## Planted fault

`tests/faults/bgr_core_npn_grid.patch` writes Q2 for the first Q4 in the second row of the array
map. The `[[fault]]` entry in `signoff/bgr_core.toml` rebuilds the GDS and expects lvs to fail; the
run above reports it caught: Q2 with 65 emitters and Q4 with 7 against 64 and 8 in the schematic.
