# Rectifier drop at slow_cold

The bridge misses the drop budget at slow_cold at both points. At 4.2 Vpp and
48 uA it gives 1.189 V against a need of 1.23 V, and at 3.6 Vpp and 28 uA it gives
0.964 V against 1.06 V. The review's hand estimates of 1.40 V and 1.12 V are not
reached by any sizing we tried.

## Where the drop goes

At slow_cold, 4.2 Vpp and 48 uA the conducting port peaks at 1.82 V while the
other port is pulled 0.28 V below gnd. The high-side diode then drops 0.63 V at
the crest pulse, which leaves 1.19 V. Reaching 1.40 V would need the return side
to hold within about 0.1 V of gnd. M1 cannot do that with its gate on X, because
X peaks at only 1.12 V and a wider M1 adds more reverse conduction than it saves
(see the note on the mirror lag). The diode drop falls only slowly with width. At
the crest pulse M4 carries only a few uA per um, close to weak inversion, so each
doubling gains about 25 mV.

## Attempts

All figures come from the rectifier bench, with the pins held at the stated
amplitude within 1%. Widths are in um, all lengths are 0.45 um. Efficiency is
measured at the pins, so the matching inductor only changes the drive the bench
finds. It was retuned where the wider diodes moved the input capacitance too far
for the drive search.

| design | M1, M2, M3, M4 | L | slow_cold 4.2 Vpp, 48 uA | slow_cold 3.6 Vpp, 28 uA | tt efficiency | tt stack current |
|---|---|---|---|---|---|---|
| shipped | 6, 1.5, 6, 120 | 220 nH | 1.189 V | 0.964 V | 28.1% | 36.8 uA |
| 1. wider diodes | 6, 1.5, 6, 240 | 133 nH | 1.215 V | 0.985 V | 26.9% | 36.7 uA |
| 2. stronger mirror | 10, 2.5, 10, 120 | 220 nH | 1.222 V | 0.989 V | 20.4% | 68.1 uA |
| 3. both | 10, 2.5, 10, 240 | 130 nH | 1.241 V | 1.012 V | 19.9% | 66.0 uA |
| 4. mirror 1:1 | 6, 6, 6, 120 | 220 nH | 1.154 V | stalled | 24.1% | 62.8 uA |
| 5. weaker mirror | 4, 1, 2, 120 | 220 nH | 1.100 V | 0.854 V | 32.7% | 16.7 uA |

- Doubling M4 and M8 gains 26 mV at 4.2 Vpp and 21 mV at 3.6 Vpp for 1.2 points of
  efficiency. It raises the input capacitance from 137 fF to 227 fF.
- A stronger mirror lifts X, so M1 returns the pulse with less drop. It gains
  33 mV but costs 8 points of efficiency, because the stack current doubles and
  M1 conducts 39 fC a cycle backwards.
- Both together meet 1.23 V at 4.2 Vpp (1.241 V) but still miss at 3.6 Vpp by
  48 mV, at 19.9% efficiency at tt.
- The 1:1 mirror of "Design of an NMOS Current-Mirror Type Bridge Rectifier for
  Driving RFID Chips" (section 3, table 1) cuts the reverse charge to 8 fC a cycle
  but loses the gate drive of M1. Its 3.6 Vpp run stalled on the isolbox charge
  step described in its own note.

We keep the shipped sizing, which has the best efficiency of the designs that
still reach 1.23 V at tt. Design 3 is the fallback if vout_12 at slow_cold must
pass at the expense of the efficiency rows. The 3.6 Vpp point misses in every
design, so vout_10 at slow_cold stays pending. Its best rectifier figure is
1.012 V (design 3), and 0.964 V as shipped.

## Shipped figures

From `signoff sim signoff/binharv.toml rectifier --corner CORNER --samples 0
--at vin_pp=V --at iload=I`.

| corner | vin_pp | iload | vrect_v | pin_uw | rect_eff_pct | m1_reverse_fc | mirror_stack_ua |
|---|---|---|---|---|---|---|---|
| tt | 4.2 | 48 uA | 1.233 | 210.4 | 28.1 | 22.6 | 36.8 |
| tt | 3.6 | 28 uA | 1.018 | 101.0 | 28.2 | 12.9 | 17.3 |
| slow_cold | 4.2 | 48 uA | 1.189 | 182.7 | 31.2 | 16.5 | 28.3 |
| slow_cold | 3.6 | 28 uA | 0.964 | 81.3 | 33.2 | 7.7 | 10.3 |
| fast_hot | 4.2 | 48 uA | 1.278 | 239.2 | 25.6 | 28.8 | 43.8 |
| fast_hot | 3.6 | 28 uA | 1.071 | 124.3 | 24.1 | 18.9 | 24.6 |
