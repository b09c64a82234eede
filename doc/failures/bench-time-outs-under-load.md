# Model and ring benches ran past their time-outs under load

## What was seen

The landing check of commit 192cc66 on the CI machine failed after 6761 s: the model bench at tt_0v70_25c had not finished after its 20 minutes, so signoff voided its rows at every corner, and the planted bleed fault could not be judged, since `clean_handover` then failed without the fault too. The CI check of commit ff16bfc on this session's machine (8 cores) stopped the ring bench at tt after its 45 minutes and the model bench at every corner after 20. A check of commit af334f4 here, with the loop bench's block fits taken from the run cache and its trial pass gone, stopped the model bench at tt after 20 minutes again, in its supply-step and jitter parts.

## Cause

None of these benches hung. `signoff run` starts eight benches at a time on eight cores, and the ring, divider and model benches run two to four ngspice runs each, so the first half of the spec stage runs about twenty processes on eight cores (load average 13 to 19 in the check of commit af334f4). A bench's wall time is then two to three times its CPU time. The model bench took about 1100 CPU seconds at tt on this machine alone (576 s of wall time), and the ring bench 3037 (26 minutes of wall time, two workers), while the CI check of commit 744c5de, on the machine of an earlier session, recorded 689 and 1764 s for them.

## Fix

The time-outs in `signoff/sdpll.toml` are watchdogs for a bench that hangs, and are now 80 minutes for the ring bench and 40 for the model bench. No limit moves. The architecture's CPU budgets stay what is held: the ring and model benches are over theirs, as `ring-cpu` and `model-cpu` in `signoff/pending` say. The CPU itself is cut where work was repeated: the run cache gives the loop bench the model bench's block fits and a planted fault's copy every run whose circuit the fault does not change, and the loop bench's lead segment lost its trial pass (note "Transistor segments start with mf kicked by about 1 mV").

## Runs

The landing check's output as `issues ci` gives it, the run folders of the check of commit ff16bfc (build/signoff/sdpll/spec of its clone) and those of the stopped check of commit af334f4, whose file times give each run's start and end. The single-bench times are `python3 benches/model.py --corner tt_0v70_25c` and `python3 benches/ring.py --corner tt_0v70_25c` outside signoff, beside two to six other ngspice runs.

## Not covered

The ring bench's 16 band sweeps, about two thirds of its CPU, were not made cheaper, and neither were the model bench's kick transients. On a machine of two cores signoff runs two benches at a time and the watchdogs matter less, but CI there stays past its limit (`ci-two-cores`).
