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
with estimated wire loads. RESULTS_RUN

RESULTS_TABLE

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
