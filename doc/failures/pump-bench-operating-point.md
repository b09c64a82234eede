# Pump bench operating point at the slow corner

## What was seen

At ss_0v665_125c and 25 C the pump bench stopped before its first transient. The nominal operating point deck held the PFD in reset with en low and solved it together with the bias, cp2 and six held copies of the storage cells. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node read NaN in the last iteration, after 75 s of CPU. The other eight corner and temperature points passed.

## Cause

The circuit has a solution, and each part of the deck found it alone. The failure is in the joint Newton solve from no starting point. Each of these decks was solved at the same point:

| deck | result |
|---|---|
| PFD alone, en low | converged in 0.18 s with no stepping |
| bias, cp2 and held cells, PFD outputs held by sources | converged with dynamic gmin stepping |
| PFD, bias and cp2, no cells | converged with dynamic gmin stepping in 2.4 s |
| the failing deck with a `.nodeset` from the PFD-alone solve | converged in 5 s |

Solved from zero together with about 200 other devices, the PFD's latches and reset chain left every stepping path, and the last iteration held NaN on every node.

## Fix

The bench now solves the nominal PFD alone in reset and holds its four outputs at those levels in the operating point deck of bias, cp2 and cells. Every seed's operating point deck starts from a `.nodeset` of the nominal one, and every transient starts from its own seed's nodes and the PFD's nodes. A seed's deck then converges in about 0.07 s without stepping, against about 0.9 s before. A solve that still fails stops the bench, as before.

The nominal sweep releases the PFD's reset with en, and the PFD's nodes just before its first edge then hold each seed's PFD at rest through the seed's operating point (`.ic`), so the seeds' transients start with en high. Solving that state as an operating point with en high was tried and is not used. From the nominal nodes a third of the seeds needed 1.9 s of gmin stepping, and from no guess the solve diverged, because the PFD's latches have more than one state with en high. Every transient now checks that up, dn, upc and their complements rest before each measured cycle.

## Runs

| command | corner | temperature | result |
|---|---|---|---|
| `python3 benches/pump.py --corner ss_0v665_125c --temp 25 --seeds 0`, before the fix | ss_0v665_125c | 25 C | operating point failed |
| `python3 benches/pump.py --corner ss_0v665_125c --temp 25`, after the fix | ss_0v665_125c | 25 C | passed, spe_ps = 21.279, cpu_s = 126.3 |

With the fix, every corner at -40, 25 and 125 C passed its operating points and transients (spe_ps from 13.1 to 23.8 ps, every figure from the schematic), each run as `python3 benches/pump.py --corner CORNER --temp T`.

## Not covered

The deck with en high was not pursued further. The bias still feeds the transient as a fixed current taken from each seed's operating point, so the bias's own transient response is not in the bench.
