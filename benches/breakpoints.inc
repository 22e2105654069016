* Bench-only time-step breakpoints around each rising clock edge

* The latch regenerates 10 to 60 ns after each rising edge, and a latch that regenerates inside one long time
* step can resolve the wrong way. Corners every 10 ns from 20 ns before to 100 ns after each rising edge force
* short steps through the decision and the DAC's switching, so the rest of the period can take 500 ns steps.
* The source sits on a node of its own and loads nothing else.
vbreak breakpoints 0 pwl(0 0 10n 1 20n 0 30n 1 40n 0 50n 1 60n 0 70n 1 80n 0 90n 1 100n 0 110n 1 120n 0 {period} 0)
+ r=0 td={first_edge-20n}
rbreak breakpoints 0 1k
