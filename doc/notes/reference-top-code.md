# Top trim code of mismatch sample 10

In the CI run of commit 11ef8f0 the trim table of mismatch sample 10 at tt stopped at code 15, so
the sample lost every mismatch row of regulation. Codes 0 to 14 had run (1.0555 to 1.2596 V). At
code 15 dynamic gmin stepping, true gmin stepping and source stepping all failed, and the table took
the transient fallback twice. The first run ended at vout 1.519 V with fb 10.8 mV above vref, and
the second, a power-up alone, at 0.943 V. We read the first as a point with the reference on a high
branch near 1.13 V, because fb sat at vref. Neither reading holds. The reference has one operating
point, the regulator has a regulated point at code 15, and both figures are time points of a limit
cycle of the regulator.

Every figure below comes from copies of that run's trim table deck (its header, so the same mismatch
draw, and its cells.spice), run by ngspice with the code fixed at 15 unless stated, at 27 C, 40 uA
and in the 1.2 V range.

## The reference

| check | result |
|---|---|
| op of the table's deck at code 15, with its nodeset and fallback | vout 1.5187 V, fb 0.9691 V, vref 0.9583 V, gate 0.882 V |
| op at code 14, then a DC sweep of the trim0 level from 0 to 1.7 V | vout 1.27424 V, vref 0.95778 V, fb - vref -1.3 mV, gate 1.0756 V |
| bh_vref on its own supply at 1.7 V | vref 0.95778 V |
| the same, Newton from a nodeset with vref at 1.13 V | vref 0.95778 V |
| the same, DC sweep of its supply from 2.0 V to 0.9 V and back | the two curves within 0.08 mV |
| the same, vref held at 1.13 V for the operating point and released | back within 1% after 2.9 us, no undershoot |
| the same, supply ramped to 1.7 V in 2 us | core at its final point at 2 us, vref within 1% from 5.4 us |
| the same, supply ramped to 1.7 V in 100 us | vref on its DC curve throughout, within 1% from 69 us (supply 1.18 V) |

At the 1.519 V point vref was already at its normal value. fb was not on the divider's 0.75 of vout
(1.139 V) but 0.17 V lower, because the output clamp MQ1 of bh_pass conducts from fb once fb exceeds
vref by a threshold, and it held fb near vref. The runs on the reference's own supply use a copy in
which bh_reg gives xvref a supply pin of its own, so the instance order and the draw stay the same,
with the rest of the circuit unpowered. There vref settles with a time constant of about 1 us after
the ramp, most likely because the unpowered gates on vref show their whole oxide capacitance. In the
whole circuit, after the stiff 2 us ramp, it reaches 0.9587 V at 3 us, before the regulator's cycle
starts to move it.

## A limit cycle of the regulator

| run | end |
|---|---|
| vrect stepped to 1.7 V in 10 ns, trim levels fixed (the table's fallback) | limit cycle, vout 0.943 to 1.583 V, period 0.46 us, up to 500 us |
| 2 us ramp from the stiff source, straps following vrect | the same cycle, 0.943 to 1.583 V |
| 100 us ramp from the stiff source | 1.2742 V from 102 us on |
| 2 us ramp through 2 kOhm, load following vout (as the startup bench) | 1.2726 V after 6.7 us (vrect 1.606 V) |
| from the regulated point, 2 uA more load for 1 us | 2.4 mV dip, back within 10 us |
| from the regulated point, 20 uA more load for 1 us | 21 mV dip, back within 10 us |
| from the regulated point, 35 uA less load for 1 us | 1.336 V peak, the pull-up fires, back within 20 us |
| 2 us stiff ramp at code 14, and at code 8 | the same cycle (0.93 to 1.57 V, 0.84 to 1.49 V), 0.47 us |
| 2 us stiff ramp, tt without mismatch, code 15 | 1.3049 V after 8.9 us |

So the regulated point at code 15 is stable, and it is reached by a slow ramp and by a ramp through
a source resistance. A fast rise of a stiff supply ends instead in a cycle of 640 mV peak to peak,
at any code of this sample. The earlier readings of 0.943 V after 100 us and 1.186 V after 400 us
were two phases of it, not a slow rise.

Through the cycle pgate and ngate of the reference stay within 0.1 mV. vref swings by 0.906 to 1.012
V, but only through the wiring from fb (13.5 fF in the extracted bh_pass). With an ideal 2 pF on
vref it stays within 0.953 to 0.962 V and the cycle goes on unchanged (0.955 to 1.606 V). rst_n
drives only its pin, so the reset block cannot take part. The gate swings between 0.81 and 1.68 V
and the pull-up's threshold node up2 between 0.54 and 1.67 V. With the wiring capacitance on up2
removed from the extracted bh_pass and nothing else changed, the same 2 us ramp settles at 1.2742 V
within 16 us. This is the relaxation of the pull-up that made step_ringing fail with the drawn cell
(doc/notes/layout-pass-device.md). In mismatch sample 10 it lasts from a stiff supply, while at tt
without mismatch the same ramp settles.

## Fix

The reference is not changed. The trim table (benches/trim_table.inc) no longer falls back to a
power-up, since a time point of this cycle cannot be told from a regulated point. It now reaches
every code by DC continuation in one sweep. The trim levels follow a swept code, moving linearly
between neighbouring codes, which rises from 0 to 15, falls to 0 and rises again. The first rise
only brings the circuit onto its branch, and the table is read on the second rise. A code is refused
when fb is more than 25 mV from vref, when its step from the code below is outside 3.7 to 37 mV (as
before), or when its points on the fall and on the rise differ by more than 1 mV. The last check
caught a first Newton point at code 0 of sample 7, 5.5 mV below the point that the sweep came back
to, in a version that read the first rise.

| trim table deck with the new include | result |
|---|---|
| sample 10 at tt | all 16 codes, code 15 at 1.27424 V (14.66 mV above code 14), codes 0 to 14 as in CI |
| samples 2 and 7 at tt, tt, slow_cold, fast_hot | all 16 codes, within 10 uV of the CI run's tables |
| sample 10 from a 1.2 V supply | refused at code 11, step 3.5 mV |
| sample 10 from a 1.0 V supply | refused at code 0, fb - vref -37.8 mV |
| sample 10 with R13 three times its length | refused at code 2, step 73 mV |

One table takes 6 s of ngspice. With the new include, `signoff sim signoff/binharv.toml regulation
--corner tt --samples 10 -j 2` meets every mismatch row over all ten samples: vout_12_mismatch
1.1899 to 1.2057 V, vout_10_mismatch 0.9917 to 0.9994 V, drift_12_mismatch 0.056 to 0.532 mV,
drift_10_mismatch 0.068 to 0.353 mV, ripple_mismatch 0.179 to 0.202 mV and efficiency_mismatch 21.16
to 21.94%. Sample 10 trims to code 10 and gives 1.1955 V at 4.2 Vpp, 1.2012 V at 4.6 Vpp and 0.997 V
in the 1.0 V range.

## With the diode load on up2

The pull-up's threshold node now carries a current-limited diode load (doc/notes/layout-pass-device.md),
which stops the same relaxation after a load step. We reran the 2 us power-up from the stiff 1.7 V
supply on a copy of this sample's deck with the new netlists of bh_pass and bh_por, keeping its header.
vout settles at 1.2758, 1.2611 and 1.1736 V at codes 15, 14 and 8, and moves by less than 0.1 mV over
the last 20 us of 100 us. Note that the mismatch draw of bh_pass, bh_div and bh_por is not exactly that
of the CI run, since ngspice draws in the order of the devices and bh_pass has two more.
