# Hold room from the worst settled code

## What was seen

With the replicas held at the rail, the ring bench (commit 6f22955, outside signoff) still gave a negative hold room at every corner: -23.3, -58.1 and -68.3 MHz at tt, ss and ff. The supply moved the ring by 32.7, 25.8 and 59.1 MHz for 35 mV with the core's filtered line held, the temperature by 27.5, 75.1 and 20.3 MHz for 50 C, and the worst settled codes were 7.5 to 24.4, 9.2 to 22.6 and 5.1 to 26.7.

## Cause

Three things added up. The band step was 220 uA, about 200 MHz at 4 GHz at tt and 300 MHz at ff, so the search could leave the code eight to eleven cells from mid-code. The cell current grew by only 8 % a band step, so at the slow corner's band 11 a cell moved the ring by 8 to 10 MHz, and the array held only about 300 MHz. At a fixed current the ring slows by about 4 % from -40 to 125 C at the slow models and speeds up by about 4 % at the fast ones, and the core's current fell by 4 % over that range, which added to the slow corner's drift.

## Attempts

Each attempt ran the ring bench's own functions (the band sweep, the operating-point runs and hold_room) on the bands around the operating point, outside signoff, with the supply drift of the segmented run.

1. Rail-held replicas alone (commit 6f22955): -23.3, -58.1 and -68.3 MHz, as above.
2. The cell replica's band step doubled to 5 uA: +4.6 MHz at tt and -17.2 MHz at ss (Kstep 14.7 and 12.9 MHz). With Nref1 at 2 fins as well, so that the core's current rose by 4 % over temperature: -0.9 MHz at tt, +37.6 MHz at ss and -92.1 MHz at ff, because the fast corner's drift grew to 71 MHz for 50 C.
3. A band step of 160 uA on a base of 650 fins, a cell replica of 60 uA plus 7.5 uA a band step, cell sources of 8 fins, and Nref1 at 3 fins, where the rail current holds within 1.5 % over temperature (commit 85bd6f7): +51.9, +30.4 and -48.1 MHz. The settled codes are 10.4 to 21.7, 12.2 to 19.8 and 8.0 to 23.9, Kstep 14.3, 13.6 and 14.4 MHz, the temperature drift 4.2, 51.6 and 41.7 MHz for 50 C, and the supply drift 33.6, 25.1 and 59.9 MHz.

Attempt 3 is the design. The slow corner's top band still reaches 4.54 GHz and the fast corner's band 0 starts at 3.50 GHz, so the band cover rows hold with 0.14 and 0.10 GHz to spare, and the largest cell step is 0.43 %.

## Not covered

The fast corner's room is still negative. Its supply drift is the proportional path's: prop rests at VDD/2, so 35 mV of supply moves the PMOS on prop by 17.5 mV, about 59 MHz at 3.35 GHz/V. The rebuilt proportional path, whose pair compares prop with a second VDD/2 divider, removes it. The figures above use the segmented run's supply drift, in which the core's filtered line cannot move; the settled drift adds the core's own share (about 1 % of the rail current for 35 mV).
