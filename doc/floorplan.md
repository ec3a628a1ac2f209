# Floorplan

The five cells sit on one vertical axis, so that every differential pair of routes between them runs as mirror images. The LO buffer is at the bottom, the input stage above it and the quad above the input stage, with the IF buffer above the quad and the bias block to the left of the input stage. The rf pin leaves the input stage's DC block to the left on TopMetal1, because the LO buffer takes the bottom edge for lo_p and lo_n. iref, lowgain, vcc and gnd enter the bias block from the left edge, and if_p and if_n leave the IF buffer at the top.

Positions are the lower left corner of each outline in the macro, with the axis at x = 0 and the quad's branch_b emitter bar at y = 0. The input stage and the quad are their drawn outlines. The other three are the targets that the drawing of those cells works to.

| Cell | Outline (W x H) | Lower left | Pins, by edge |
|---|---|---|---|
| navband_lo_buffer | 130 x 149 um | (-65, -270) | lo_p, lo_n bottom; lo_q_p top left, lo_q_n top right; vb_lo, vb_quad, lo_enable, vcc top, at the axis |
| navband_input_stage | 74.2 x 97.6 um | (-37.1, -113.6) | rf left (TopMetal1); branch_a, branch_b top; vb_cb right |
| navband_quad | 26 x 220.5 um | (-13, -3.3) | branch_a, branch_b bottom; lo_q_p left, lo_q_n right; if_q_p, if_q_n at the IF bars (x = -8.5 and 8.5 um, y = 27.2 um); vcc, lowgain top |
| navband_if_buffer | 33.4 x 28.4 um | (-16.7, 222) | if_q_p, if_q_n bottom, 17 um apart; if_p, if_n top; absent left |
| navband_bias | 255 x 267 um | (-300, -270) | vcc, gnd, iref, lowgain left; vb_cb, vb_quad, vb_lo, vcc_on, absent right |

## Routes between cells

The capacitance of each route is its length at 0.1 fF/um, which covers a 1 um line of Metal2, Metal3 or Metal4 to the substrate with its fringe (about 18, 12 and 9 aF/um² of area and 35, 31 and 29 aF/um of each edge, 0.09 fF/um at most, from the kit's Magic extraction rules) with some room for a neighbour. The last column gives the run that holds the thin rows with at least that capacitance on the schematic.

| Net | From | To | Length | Layer | Capacitance | Run with the capacitance added |
|---|---|---|---|---|---|---|
| vb_cb | bias, right edge | input stage, vb_cb | 60 um | Metal3 | 6 fF | runs/bias_route.csv, 50 fF |
| vb_quad | bias, right edge | LO buffer, top edge | 100 um | Metal3 | 10 fF | runs/bias_route.csv, 50 fF |
| vb_lo | bias, right edge | LO buffer, top edge | 100 um | Metal3 | 10 fF | none; vb_lo carries 4 pF of its own |
| lo_enable, vcc_on | bias header | every core cell | rails | Metal5 | | runs/bias_route.csv, 50 fF on vcc_on |
| iref sense | iref pin | bias block | 0 um | | | |
| absent | bias, right edge | IF buffer, left edge | 250 um | Metal4 | 25 fF | none; an inverter drives it |
| lo_q_p, lo_q_n | LO buffer, top corners | quad, LO pins | 130 um each | Metal3 | 13 fF each | runs/lo_route.csv, 20 fF each; the extracted LO buffer keeps 0.298 V with it (below) |
| branch_a, branch_b | input stage, top | quad, bottom | 10 um each | Metal2, 3.8 um | 1.5 fF each | s11 below, 5 fF each |
| rf | input stage cap | macro, left edge | 40 um | TopMetal1 | about 3 fF | s11 below, 5 fF |
| if_q_p, if_q_n | quad, IF bars | IF buffer, bottom | 195 um each | TopMetal1, 2 um | 18 fF each | conv below, 20 fF each |

The LO amplitude at the quad, slow_cold and 5.75 GHz, is 0.2875 V with 20 fF more on each LO pin and 30 fF more on each LO collector (runs/lo_route.csv, schematic). startup_vce, powerup_vce and iref_step_vce read 1.312, 1.231 and 1.363 V at most with 50 fF more on vb_cb, vb_quad and vcc_on (runs/bias_route.csv, schematic). The 20 ns supply edge with the LO and RF running reads 1.461 V at most with every cell extracted and these routes added (runs/startup_extracted.csv). With 5 fF more at the rf pin and on each branch node, the worst S11 at ss, wcs, 3.0 V, 105 C moves from -15.14 to -14.97 dB in the high range and from -18.22 to -17.90 dB in the low range (`signoff sim signoff/navband_micromixer.toml s11 --corner slow_cold --at vdd=3.0 --at temp=105 --at lowgain=0,1 --at route_rf=0,5e-15 --at route_branch=0,5e-15` at commit e02cf9f, input stage and quad extracted). With 20 fF more on each IF node the gain at tt and 5 GHz moves from 14.585 to 14.540 dB in the high range and from 6.753 to 6.748 dB in the low range (`signoff sim signoff/navband_micromixer.toml conv --corner tt --at f_lo=5e9 --at lowgain=0,1 --at route_if=0,2e-14` at commit 1dce41a). No row breaks with the budget, so the floorplan stands.

The quad is 8.5 times as tall as it is wide because of its straight 172 um loads, and the IF routes pass over them on TopMetal1 (5.6 aF/um² of area and 37 aF/um of each edge, 0.09 fF/um for a 2 um line), since the quad's standby line crosses the cell on Metal4. A drawing with the loads, shunts and across resistors folded into interdigitated segments (52 x 134 um, LVS-clean) was tried and taken out again, because its extraction made each transient of the mixer about 60 % slower (doc/design_notes.rst); the item stays in signoff/pending. The drawn LO buffer is 130 x 149 um and the drawn bias block 255 x 267 um, both larger than their targets; the bias block's first drawing leaves wide empty channels around its resistor band, and compacting it shortens vb_cb, vb_quad, vb_lo and absent.

The drawn LO buffer holds 0.3165 V at the quad at slow_cold and 5.75 GHz, and 0.2982 V with 20 fF more on each LO pin and 30 fF more on each collector (`signoff sim signoff/navband_micromixer.toml block_lo_buffer --corner slow_cold --at f_lo=5.75e9 --at route_lo_q=0,2e-14 --at route_collector=0,3e-14`, LO buffer extracted, on the working tree of commit 605714b).
