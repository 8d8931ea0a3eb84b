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
| bh_rect | xschem | NMOS current-mirror bridge, M1 to M8, high-side diodes and M3/M7 in isolated p-wells tied to their port |
| bh_cstore | xschem | storage cap_cmim, 29.4 pF |
| bh_vref | xschem | self-biased beta multiplier with start-up, current-mode output and 4-bit trim (1.24% steps), vref 0.90 V, nbias |
| bh_ota | xschem | five-transistor NMOS-input error amplifier, 1 uA tail from nbias |
| bh_pass | xschem | PMOS pass device, 20 pF Miller cap with rhigh nulling resistor, bleed, gate pull-up and pull-down start-up paths |
| bh_div | xschem | rhigh divider at 2 uA, PMOS range switch above the reset tap |
| bh_cout | xschem | output cap_cmim, 29.4 pF |
| bh_por | xschem | reset comparator with about 2% hysteresis, headroom detector, RC delay and Schmitt output |
| bh_reg | SPICE | everything after the rectified node |
| binharv | SPICE | the whole front end |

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

The table holds the figure of every locked row at the typical corner, at trim code 8, from the schematics
with estimated wire loads. Every figure comes from the CI run of
`signoff run signoff/binharv.toml` (through `.ci/run`) in a fresh clone, which ended SIGNOFF OPEN and took
13 minutes on 8 cores. "At tt" is the worst of the row's conditions at the typical corner, or the spread of
the mismatch samples there; "all runs" spans every corner and sample. No trim search exists yet, so the
rows after trim are run at code 8, and no layout exists yet, so the rows that name the extracted core are
judged on the schematic. Rows that stand on the open list say why in `signoff/pending`.

| row | limit | at tt | all runs | status |
|---|---|---|---|---|
| function_typical | 1.08 to 1.32 V | 1.191 | 1.191 | met |
| function_corners | 1.08 to 1.32 V | 1.191 | 1.174 to 1.191 | met |
| function_drift | at most 10 mV | 0.143 | 0.099 to 0.301 | met |
| vout_12 | 1.152 to 1.248 V | 1.191 to 1.196 | 1.174 to 1.196, two runs stopped | open |
| vout_12_mismatch | 1.152 to 1.248 V | 1.090 to 1.280 (20 runs) | same | open, untrimmed |
| vout_10 | 0.96 to 1.04 V | 0.982 | 0.973 to 0.982, slow_cold stopped | open |
| vout_10_mismatch | 0.96 to 1.04 V | 0.904 to 0.997 (10 runs) | same | open, untrimmed |
| drift_12 | at most 10 mV | 0.076 to 0.143 | 0.076 to 0.301, two runs stopped | open |
| drift_12_mismatch | at most 10 mV | 0.005 to 0.389 (20 runs) | same | met |
| drift_10 | at most 10 mV | 0.119 | 0.119 to 0.362, slow_cold stopped | open |
| drift_10_mismatch | at most 10 mV | 0.006 to 0.192 (10 runs) | same | met |
| ripple | at most 10 mV | 0.0097 | 0.0043 to 0.0098 | met |
| ripple_mismatch | at most 10 mV | 0.0032 to 0.025 (10 runs) | same | met |
| efficiency | at least 15% | 22.8 | 19.1 to 26.2 | met on the schematic |
| efficiency_mismatch | at least 15% | 21.1 to 23.1 (10 runs) | same | met on the schematic |
| phase_margin | at least 50 deg | 70.3 to 81.4 | 68.2 to 86.3 | met |
| phase_margin_mismatch | at least 50 deg | 69.8 to 81.9 (40 runs) | same | met |
| reset_release | at most 10% | 2.54 to 2.77 | 0.51 to 7.87 | met |
| reset_release_mismatch | at most 10% | 1.44 to 3.86 (20 runs) | same | met |
| reference_startup | at most 5 us | 2.85 to 2.94 | 2.51 to 3.89 | met |
| reference_startup_mismatch | at most 5 us | 2.73 to 3.04 (20 runs) | same | met |
| iq | at most 8 uA | 6.72 to 6.73 | 6.72 to 6.73 | met |
| iq_mismatch | at most 8 uA | 6.21 to 7.22 (20 runs) | same | met |
| model_agreement | at most 15 mV | no model | | open |
| model_settle | at most 5 us | no model | | open |
| model_release | at most 5 us | no model | | open |
| logic_bench | 0 failures | no trim logic | | open |
| logic_reset | 0 unknowns | no trim logic | | open |
| logic_slack | at least 0 ns | no trim logic | | open |
| logic_routed | 0 violations | no trim logic | | open |
| untrimmed_error (stretch) | at most 5% | 0.75 | 0.75 to 2.19 | met |
| untrimmed_error_mismatch (stretch) | at most 5% | 0.76 to 9.2 (10 runs) | same | missed |
| efficiency_typical (stretch) | at least 22% | 22.8 | 22.8 | met |

The project adds four rows of its own to the startup bench, from the cases of the design review.

| row | limit | at tt | all runs | status |
|---|---|---|---|---|
| startup_settle | at most 5 us | 2.79 to 2.82 | 2.40 to 2.94 | met |
| reset_release_no_load | at most 10% | 1.64 to 4.41 | 1.47 to 8.49 | met |
| reset_slow_ramp | at most 10% | 3.63 to 3.89 | 0.18 to 13.8 | open, 13.8% at fast_hot |
| reset_fade | at most 10% | 8.64 to 8.93 | 4.19 to 9.25 | met |

Other figures from the same run and from the block benches:

- One RF steady-state point at tt (4.2 Vpp, 40 uA) settled in one 300-cycle run and took 39.6 s of CPU on
  one core (`signoff sim signoff/binharv.toml function --corner tt --samples 0 -j 1`). A point that needs
  all four runs takes about four times as long.
- The rectifier alone gives 1.233 V at tt and 1.189 V at slow_cold at 4.2 Vpp and 48 uA, and 1.018 V and
  0.964 V at 3.6 Vpp and 28 uA (rectifier bench, doc/notes/rectifier-slow-cold.md). The slow_cold points
  miss the plan's headroom of 1.23 V and 1.06 V.
- The reference gives 0.900 V at tt with a drift of 30 ppm/K, and 95 ppm/K at the extreme corners, with
  1.24% trim steps (`signoff sim signoff/binharv.toml reference --corner CORNER --samples 0`, schematic).

## Using it

The project needs ngspice, xschem, tclsh, make, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the
project's sign-off tool. Only a last line of `SIGNOFF PASS` from signoff is signed off. `SIGNOFF OPEN`
means that every failure is on the list in `signoff/pending`.

Build the netlists and run the whole circuit at the typical corner, printing its figures:

    make tt

Run the measurement tests and the whole sign-off, as CI does:

    make check

`make sim BENCH=loop CORNER=slow_cold` runs one bench at one corner while designing.

## Layout of the project

| folder | content |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | bh_reg and binharv, hand-written SPICE |
| benches | ngspice decks and the antenna network |
| meas | ripple and efficiency, in Tcl |
| tests | known-answer tests of meas, with their inputs in tests/cases and planted bugs in tests/faults |
| signoff | sign-off configuration, the locked limits and the open items |
| doc | design review and design notes |
