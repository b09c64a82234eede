# Pump bench CPU time

## What was seen

The pump bench took 168 to 249 s of CPU a corner and temperature in the CI check of the first landing, against 120 s. An earlier version, with four reference cycles, a held up pulse and a held down pulse for each seed, took 180 s at tt_0v70_25c and 25 C.

## Cause

Device evaluation is about 90 % of each transient, so the CPU follows the number of time points. A reference cycle costs about 200 accepted time points (about 150 at the rising edges and the PFD reset, 45 at the falling edges) and a quarter as many rejected ones. Besides the cycles, each seed paid about 0.9 s of gmin stepping in its operating point deck, and each transient about 80 time points for its start and the release of the PFD's reset. Seeds whose zero lies toward the dead zone ran three to five extra transients, because the nominal curve is flat there and carried the estimate far past the zero.

## Fix

- The held pulses were replaced by an operating point deck of each seed, which holds two more copies of each cell with the up or down switch on. Each seed then runs one cycle for each cell at the nominal static offset.
- Each seed's operating point deck starts from a `.nodeset` of the nominal deck, which cut it from about 0.9 s to 0.07 s.
- The transients use KLU. The waveforms matched the default solver to the last printed digit and the transient took 7 % less CPU.
- A zero that lies toward the dead zone is approached in 3 ps steps rather than 6 ps steps, and a bracket that spans the whole dead zone is no longer bisected. At ss_0v665_125c and 25 C this took the extra transients from 28 to 18 and left every seed's static offset within 0.05 ps.
- The seeds' transients start with en high and the PFD held at rest by `.ic`, at the nodes that the nominal sweep reached after its own release of the reset. This saves about 80 time points and 15 % of a seed's transient. It also removed a start-up error of about 0.004 mV in the first cycle, which the release 0.2 ns before it had left. With the first edge 2 ns later the change per cycle moved by under 0.0001 mV, and the static offsets moved by up to 0.09 ps.
- The unused upcb and dnc drivers of cp2 were removed (four devices).

These were tried and are not used:

| change | CPU of one seed's transient | change of b per cycle |
|---|---|---|
| chgtol 1e-17 | 28 % less | 0.006 to 0.009 mV (0.3 to 0.5 ps) off a reltol 1e-3 run, against 0.003 mV for the bench's settings |
| trapezoidal integration | 25 % less | up to 0.013 mV off, and time-step failures at PFD edges before |
| a PFD at rest solved as an operating point with en high | no time points for the reset release | the solve needed 1.9 s of gmin stepping in a third of the seeds |
| a first time step of 10 ps | none | none |

## Runs

Every run is `python3 benches/pump.py --corner CORNER --temp T` with one worker, on a host shared with other runs, so the CPU time varies by about 20 % from run to run.

| corner | temperature | cpu_s | extra transients |
|---|---|---|---|
| tt_0v70_25c | -40 C | 136.1 | 12 |
| tt_0v70_25c | 25 C | 125.4 | 13 |
| tt_0v70_25c | 125 C | 120.1 | 15 |
| ss_0v665_125c | -40 C | 148.8 | 28 |
| ss_0v665_125c | 25 C | 126.3 | 19 |
| ss_0v665_125c | 125 C | 113.4 | 17 |
| ff_0v735_m40c | -40 C | 162.7 | 24 |
| ff_0v735_m40c | 25 C | 156.1 | 22 |
| ff_0v735_m40c | 125 C | 113.4 | 14 |

The nominal run took 13 to 28 s of these. A seed with no extra transient took 1.6 to 4.8 s of wall time, and one with extra transients 2.9 to 9.0 s.

## Not covered

The budget of 120 s is not met at every point. Most of what remains is the cycles themselves (14 for the nominal, two for each seed and one for each extra transient). A looser charge tolerance or fewer nominal offsets would cut more, but both move the result, and neither was taken.
