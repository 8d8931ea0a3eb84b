# Binharv

Binharv is the RF power front end of a battery-free UHF sensor tag on IHP SG13G2. It turns a 915 MHz
carrier at the antenna pins into a regulated supply of 1.2 V, or 1.0 V when the range pin is low, and
holds the tag in reset until that supply is good. Every device is sg13_hv, with rhigh resistors and
cap_cmim capacitors.

```
 rfp ──┐  ┌────────┐ vrect ┌────────────────────────── bh_reg ───────────────────────────┐
       ├──┤bh_rect ├───┬───┤ bh_vref ──vref──► bh_ota ──gate──► bh_pass ──► vout ──────┼─► vout
 rfn ──┘  └────────┘   │   │   ▲ trim[3:0]       ▲ fb             │   bh_cout, bleed   │
                  bh_cstore │   │              bh_div ◄─────────────┘ (range)            │
                       │   │ bh_por ◄── fpor, vref, vout ─────────────────► rst_n ───────┼─► rst_n
                      gnd  └────────────────────────────────────────────────────────────┘
```

## Blocks

| cell | view | function |
|---|---|---|
| bh_rect | xschem, Magic | NMOS current-mirror bridge, M1 to M8, high-side diodes (240 um) and M3/M7 in isolated p-wells tied to their port, drawn |
| bh_cstore | xschem, Magic | storage cap_cmim, 29.4 pF, drawn |
| bh_vref | xschem | self-biased beta multiplier with start-up, ramp compensation, current-mode output and 4-bit trim (1.24% steps), vref 0.90 V, nbias |
| bh_ota | xschem, Magic | five-transistor NMOS-input error amplifier, 1 uA tail from nbias, drawn with pair and mirror common-centroid |
| bh_pass | xschem, Magic | PMOS pass device (320 um), 12.8 pF Miller cap with rhigh nulling resistor, 8 pF ramp cap, bleed, gate pull-up (with a diode-loaded threshold node) and pull-down start-up paths, drawn |
| bh_div | xschem, Magic | rhigh divider at 2 uA, PMOS range switch above the reset tap, drawn |
| bh_cout | xschem | output cap_cmim, 29.4 pF |
| bh_por | xschem | reset comparator, headroom detector, reference check, vrect slope detector, RC delay and Schmitt output |
| bh_reg | SPICE | everything after the rectified node |
| binharv | SPICE | the whole front end |
| bh_trim | SystemVerilog | 4-bit successive-approximation trim search, run by the tester |

## Ports

| port | direction | use |
|---|---|---|
| rfp, rfn | analog | antenna, through the matching inductor |
| vrect | analog | rectified node, a pin so that benches can force or ramp it |
| vout | supply out | regulated output |
| gnd | supply | ground and substrate |
| range | static in | high (tied to vrect) for 1.2 V, low for 1.0 V |
| trim3 to trim0 | static in | reference trim, code 8 (1000) at the design centre |
| rst_n | out | reset, asserted low, swings from gnd to vout |

## Results

Every figure below comes from the CI run of commit 5c402f9: `bash .ci/run` in a fresh clone, with an
empty HOME and nothing else running on the 8-core machine. It ended SIGNOFF OPEN, with every failing
row on the list in `signoff/pending`, and took 28 minutes 29 seconds of wall time and 10,753 s of CPU
(user and system, measured by `/usr/bin/time -v`). The power-up from RF-on, a single run of 7.3
minutes, ends the run on one core. bh_cstore, bh_div, bh_ota and bh_pass are simulated from their
extracted layouts, and bh_rect, bh_vref, bh_cout and bh_por from their schematics, so the rows that
name the extracted core are judged with the rectifier on its schematic. Every bench that loads vout
puts 10 pF on it beside bh_cout, the ripple and efficiency runs included. Each corner column spans the
row's conditions there, and the mismatch column spans the samples at tt. The table is printed by
`python3 doc/results.py` from that run's report.json and values.csv.

| row | limit | tt | slow_cold | fast_hot | mismatch at tt | status |
|---|---|---|---|---|---|---|
| function_typical | 1.08 to 1.32 V | 1.197 |  |  |  | pass |
| function_corners | 1.08 to 1.32 V | 1.197 | 1.215 | 1.178 |  | pass |
| function_drift | at most 10 mV | 0.097 | 0.031 | 0.172 |  | pass |
| vout_12 | 1.152 to 1.248 V | 1.197 to 1.2 | 1.192 to 1.197 | 1.206 to 1.209 |  | pass |
| vout_12_mismatch | 1.152 to 1.248 V |  |  |  | 1.188 to 1.204 (20 runs) | pass |
| vout_10 | 0.96 to 1.04 V | 0.9955 | 0.9872 | 1.002 |  | pass |
| vout_10_mismatch | 0.96 to 1.04 V |  |  |  | 0.9852 to 0.9991 (10 runs) | pass |
| drift_12 | at most 10 mV | 0.044 to 0.097 | 0.006 to 0.132 | 0.072 to 0.118 |  | pass |
| drift_12_mismatch | at most 10 mV |  |  |  | 0.001 to 0.598 (20 runs) | pass |
| drift_10 | at most 10 mV | 0.153 | 0.033 | 0.004 |  | pass |
| drift_10_mismatch | at most 10 mV |  |  |  | 0.022 to 0.18 (10 runs) | pass |
| ripple | at most 10 mV | 0.1446 | 0.1188 | 0.1767 |  | pass |
| ripple_mismatch | at most 10 mV |  |  |  | 0.145 to 0.1654 (10 runs) | pass |
| efficiency | at least 15 % | 21.43 | 24.69 | 18.53 |  | pass |
| efficiency_mismatch | at least 15 % |  |  |  | 21.17 to 21.76 (10 runs) | pass |
| phase_margin | at least 50 deg | 64.71 to 84.2 | 67.66 to 87.56 | 63.65 to 81.48 |  | pass |
| phase_margin_mismatch | at least 50 deg |  |  |  | 63.74 to 85.14 (40 runs) | pass |
| reset_release | at most 10 % | 2.058 to 2.403 | 0.5011 to 1.613 | 2.218 to 2.457 |  | pass |
| reset_release_mismatch | at most 10 % |  |  |  | 1.359 to 3.786 (20 runs) | pass |
| reference_startup | at most 5 us | 3.14 to 3.245 | 3.985 to 4.26 | 2.385 to 2.4 |  | pass |
| reference_startup_mismatch | at most 5 us |  |  |  | 3.12 to 3.285 (20 runs) | pass |
| iq | at most 8 uA | 7.167 to 7.174 |  |  |  | pass |
| iq_mismatch | at most 8 uA |  |  |  | 6.721 to 7.533 (20 runs) | pass |
| model_agreement | at most 15 mV |  |  |  |  | fail |
| model_settle | at most 5 us |  |  |  |  | fail |
| model_release | at most 5 us |  |  |  |  | fail |
| logic_bench | at most 0 |  |  |  |  | fail |
| logic_reset | at most 0 |  |  |  |  | fail |
| logic_slack | at least 0 ns |  |  |  |  | fail |
| logic_routed | at most 0 |  |  |  |  | fail |
| untrimmed_error | at most 5 % | 0.2573 | 1.216 | 1.873 |  | not run, stretch |
| untrimmed_error_mismatch | at most 5 % |  |  |  | 0.2248 to 3.507 (10 runs) | not run, stretch |
| efficiency_typical | at least 22 % | 21.43 |  |  |  | not run, stretch |
| startup_settle | at most 5 us | 3.085 to 3.22 | 4.055 to 4.88 | 2.205 to 2.265 |  | pass |
| startup_overshoot | at most 5 % | 0.0005893 to 0.001282 | 0.006593 to 0.0113 | 9.26 to 9.769 |  | fail |
| reset_release_no_load | at most 10 % | 0.6497 to 1.526 | 1.391 to 1.801 | 0.863 to 1.318 |  | pass |
| reset_slow_ramp | at most 10 % | 2.36 to 2.88 | 0.04227 to 2.317 | 2.915 to 2.921 |  | pass |
| reset_fade | at most 10 % | 7.985 to 8.996 | 4.572 to 9.018 | 7.066 to 8.406 |  | pass |
| no_load_output | at most 10 % | 0.1166 to 0.1915 | 3.193 to 3.258 | 1.16 to 1.255 |  | pass |
| loop_balance | at most 10 mV | 0.6002 to 0.6048 | 0.5818 to 0.5859 | 0.8804 to 0.8846 |  | pass |
| regulation_still | at most 5 mV | 0.02321 to 0.03847 | 0.0218 to 0.8626 | 0.01822 to 0.02227 |  | pass |
| step_ringing | at most 1 | 0 | 0 | 0 to 1 |  | pass |
| step_settle | at most 20 us | 7.715 to 8.055 | 9.86 to 10.36 | 6.14 to 10.3 |  | pass |
| step_no_reset | at most 0 us | 5.685 to 12.58 | 11.02 to 24.48 | 2.81 to 6.415 |  | fail |
| powerup_no_reset | at most 0 | 1 |  |  |  | fail |
| reset_carrier_loss | at most 10 % | 1.152 to 3.55 | 1.05 to 6.865 | 1.551 to 3.473 |  | pass |
| reset_carrier_return | at most 10 % | 1.406 to 3.279 | 1.398 to 6.619 | 1.774 to 3.152 |  | pass |
| reset_ramp_100us | at most 10 % | 3.917 to 4.749 | 0.05632 to 4.071 | 3.986 to 4.919 |  | pass |
| reset_ramp_1ms | at most 10 % | 5.945 to 7.213 | 2.903 to 7.114 | 5.495 to 6.338 |  | pass |
| reset_ramp_10ms | at most 10 % | 6.586 to 7.786 | 3.619 to 7.89 | 5.837 to 6.937 |  | pass |
| reset_slow_return | at most 10 % | 6.106 to 7.379 | 3.499 to 7.399 | 5.582 to 6.458 |  | pass |

| trim code | tt | slow_cold | fast_hot | mismatch at tt |
|---|---|---|---|---|
| regulation runs | 8 | 5 | 10 | 5, 6, 7, 8, 9, 10 |

vout_10 is read at an RF point that starts with rst_n released, so it says nothing of the release.
From RF-on at 3.6 Vpp in the 1.0 V range with 20 uA, reset is released at 11.8 us at slow_cold,
5.1 us at tt and 2.8 us at fast_hot, with vout within 4% of 1.0 V. These figures come from a run of
`make powerup-drawn` outside CI on the circuit of commit 5c402f9 (doc/powerup_drawn.rst), with bh_rect
from its extracted layout and wells and the other cells as in the table above.

The project adds rows of its own, from the cases of the design review: start-up settling and
overshoot, reset on slow ramps, fades, carrier loss, linear ramps of 100 us, 1 ms and 10 ms and a
slow return from 0.5 V over 1 ms, load steps, the output and loop balance at no load, the stillness
of the output from a stiff supply, and the power-up from RF-on with the tag's load switched on by
the release. They are the rows after efficiency_typical above. The startup bench feeds vrect through
2 kOhm onto the storage capacitor and ramps it in 2 us, so startup_settle and startup_overshoot are
figures of that source, not of the output from RF-on, which overshoots by a few percent (4.4% at tt
in the power-up run of doc/notes/reset-tag-load.md, where reset was released at that level).
step_no_reset covers the steps from 20 to 40 uA behind 34 kOhm and from 0 to 40 uA behind 7 kOhm,
each up and down. The tag's own load still asserts reset: rst_n falls again after its first release
from RF-on (powerup_no_reset, tt alone) and after every step up, so both rows are open
(doc/notes/reset-tag-load.md).

Other figures:

- The crossings of the specification's ranges were run once outside CI (`make crossings`,
  doc/crossings.rst, doc/notes/crossings.md). With fast transistors and slow passives, and the other
  way round, the untrimmed output moves by -8.7% and +10.2%, at and beyond the ends of the trim range.
- The reference's spread over 20 mismatch samples at tt is 2.3% sigma, down from 3.9% in the same bench before the repairs, with 1.24% trim
  steps (`signoff sim signoff/binharv.toml reference --corner tt --samples 20`, schematic).

## Trim

The trim search is rtl/bh_trim.sv, clocked by the tester. It tests the code from the most significant
bit down and clears a trial bit when a tester comparator reads vout above the target plus half a
nominal step (1.2075 V), so it ends on the highest code not above that threshold. The regulation bench
(benches/regulation.tcl) trims every corner and mismatch sample before it measures:

1. The whole front end runs at 27 C with the corner's process, from a DC vrect of 1.7 V, in the 1.2 V
   range at 40 uA, for all 16 codes in one ngspice run, through the sign-off's netlist and seed. Each
   code is reached by DC continuation from its neighbour in one sweep that runs up, down and up again,
   and the bench fails on a code out of regulation, on a step from the code below that is out of line,
   or on a code whose points on the way down and up differ.
2. The table feeds the static model model/bh_vout_code.sv, and the search runs on it in Icarus
   (benches/trim_search.sv).
3. The code found is strapped onto the RF steady-state point at the corner's own temperature and supply.

The same netlist and seed give both runs the same mismatch draw (doc/notes/trim-search.md). The self-
checking bench of the search, its reset test and its flow are not built yet.

## Layout

The power path (bh_rect, bh_cstore, bh_pass, bh_ota and bh_div) is drawn, each cell by one Magic Tcl
script in layout/ that places the kit's device generators and wires them. `make layout` writes their
GDS into build/layout/. Each has a configuration of kind analog of its own (signoff/CELL.toml) with
DRC, LVS and one row on the block alone. The amplifier's input pair is placed A B B A A B B A and its
mirror A B B A, each between dummies, and the rectifier's mirrors are placed M1 M2 M1 and M5 M6 M5.
Pictures in doc/layout/ are made by `make pictures` (layout/picture.py).

The whole circuit simulates the extracted netlists of bh_cstore, bh_div, bh_ota and bh_pass. bh_rect
is still simulated from its schematic, whose wells now have the drawn sizes. Magic's IHP extraction has
no isolbox device, so the sign-off's LVS cannot find its four wells, and its benches cannot set the
wells' junction models in the extracted netlist that `make layout` writes with the wells added
(doc/notes/layout-rectifier.md). Both stay open in signoff/pending with reasons that start with
'tool:'. In their place `make lvs-rect`, part of `make check`, runs Netgen on Magic's extraction
against the schematic without the wells and wire loads, and fails on any other difference.

The figures below are from the same CI run, over the three corners, on the extracted layouts.

| cell | area | row on the block | figure |
|---|---|---|---|
| bh_cstore | 20,535 um2 | storage_capacitance, at least 26 pF | 26.6 to 32.4 pF |
| bh_div | 2,747 um2 | divider_ratio, at most 0.5% | 0.02 to 0.13% |
| bh_ota | 1,026 um2 | amplifier_gain, at least 30 dB | 36.4 to 38.1 dB |
| bh_pass | 28,725 um2 | pass_dropout, at most 80 mV | 1.15 to 2.29 mV |
| bh_rect | 1,619 um2 | rectifier_drop, at least 1.23 V | not judged (signoff/pending) |

## Using it

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python module, Icarus Verilog,
tclsh, make, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off tool. Only a last
line of `SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN` means that every failure is on the
list in `signoff/pending`.

Build the netlists and layouts and run the whole circuit at the typical corner, printing its figures:

    make tt

Run the measurement tests and the sign-off of every configuration in signoff/, as CI does:

    make check

`make sim BENCH=loop CORNER=slow_cold` runs one bench at one corner while designing. `make crossings`,
`make powerup-drawn` and `make pictures` rewrite doc/crossings.rst, doc/powerup_drawn.rst and
doc/layout/ and are not part of CI.

## Layout of the project

| folder | content |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | bh_reg and binharv, hand-written SPICE |
| layout | Magic Tcl scripts of the drawn cells, and the GDS fix-up for rhigh |
| rtl | the trim search |
| model | the static model of vout against the trim code |
| benches | ngspice decks, the antenna network, the regulation bench with its trim search, the crossings, the power-up with the drawn rectifier |
| meas | ripple and efficiency, in Tcl |
| tests | known-answer tests of meas, with their inputs in tests/cases and planted bugs in tests/faults |
| signoff | sign-off configurations, the locked limits and the open items |
| doc | design review, design notes, crossings, power-up with the drawn rectifier and layout pictures |
