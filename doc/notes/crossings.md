# Crossings

`make crossings` ran each block's shortest bench once at four crossings of the specification's
ranges, outside CI, and wrote what each run printed into doc/crossings.rst. Slow and cold at the
lowest supply has the same process, temperature, supply and passives as the slow_cold corner, so its
runs repeat what CI sees there. What the other three showed, against the rows of the same benches:

| crossing | finding | where it stands |
|---|---|---|
| slow and cold, 1.3 V | loop bench: no operating point in regulation in the 1.2 V range | bench repaired (source corrected until vrect is at vdd), slow_cold now 75.8 to 92.4 degrees |
| slow and cold, 1.3 V | startup: output settles in 5.0 to 5.5 us, over the 5 us of startup_settle | the same miss as the slow_cold corner, pending |
| fast and hot, 1.3 V | quiescent current 12.4 uA | row iq holds the typical corner alone; the reference's PTAT current doubles from tt to 85 C |
| fast and hot, 1.3 V | 1.2 V range gives 1.168 to 1.175 V untrimmed from vrect 1.3 V | inside 4% |
| fast transistors, slow passives | vref 0.821 V, untrimmed output 8.6 to 8.7% low | at the edge of the trim range (+8.75%), listed |
| slow transistors, fast passives | vref 0.990 V, untrimmed output 10.0 to 10.2% high | beyond the trim range (-10%), listed |

Every other run at the crossings met the rows of its bench: phase margin 70.0 to 92.4 degrees where the loop bench found its operating point,
release error at most 3.2%, reference start-up at most 4.03 us, and the rectifier's vrect of 0.985 to
1.307 V at the row's loads. The reference tracks the rhigh corner against the MOS corner because its
output is the PTAT current through rhigh, and the cross corners move the two apart, so the trim range
does not cover them. This needs either a wider trim or a reference whose output ratio does not depend
on rhigh against the MOS; it is not fixed yet.
