# Measurement

Every figure that we take from a transient comes from one C++ module, src/measure, which reads the waveforms through src/simulation. `aglo measure` is its command line.

## Runs

A bench runs as `ngspice -b DECK` in a run folder of its own, which holds a copy of the kit's .spiceinit with `set num_threads=1` added at the top. ngspice starts in that folder with PDK=ihp-sg13g2, OMP_NUM_THREADS=1 and SPICE_USERINIT_DIR set to the folder. Each output the run must write is removed first. The run fails, naming the deck and its log (DECK.log in the folder), when ngspice exits with a non-zero status, when a log line reports an error (the patterns of benches/equal_drive.py), or when an output is missing afterwards.

## Waveform files

A deck writes its vectors with `wrdata` after `set wr_vecnames`. The file starts with a header of vector names, and each vector has its own copy of the scale (time v(in) time v(out) ...). The reader refuses a missing or empty file, a header without names, a row with the wrong number of columns, a value that is not a number, a scale column that differs from the first, and time running backwards. The message names the file and, where there is one, the line.

Names are matched without regard to case. A node NODE is the vector v(NODE), and a source SOURCE is i(SOURCE) or SOURCE#branch. Any vector can also be given by its full name.

The supply sources must be written with their rail node first, as in `Vvdd vdd 0 1.2` and `Vvss vss 0 0`. ngspice gives a source's current as flowing into its first node, so the reader converts each rail by its own rule when the file is loaded.

| current | rule | positive when |
|---|---|---|
| drawn | -i(VDD source) | VDD supplies current |
| returned | +i(VSS source) | current flows into VSS |

## Figures

Thresholds are fractions of the supply given with `--vdd`. Crossing times are interpolated linearly between samples, and integrals use the trapezoid rule with the window's bounds interpolated.

| figure | definition |
|---|---|
| input edge | each crossing of 50 % by the input |
| edge window | from the last time before the edge that the input leaves its rail by 1 % of VDD, to the start of the next edge's window or the end of the file |
| delay | input 50 % to the latest output's last 50 % crossing in the window |
| transition | 20 % to 80 % of VDD around that crossing, the greatest over the outputs |
| skew | latest minus earliest 50 % arrival among the outputs |
| peak VDD, VSS current | greatest drawn or returned current in the window, its bounds included |
| charge | integral of the drawn current over the window |
| energy | VDD times the drawn charge over the first whole cycles, less the leakage charge, divided by the number of edges |
| crowbar charge | integral of max(0, min(up, down)) over the window, from two branch currents that are positive when their devices conduct from VDD towards VSS |
| dead time, gates moving up | the last GATE_P rising to 80 % of VDD (pull-up off) to the first GATE_N rising to 20 % (pull-down on), negative where they overlap |
| dead time, gates moving down | the last GATE_N falling below 20 % of VDD (pull-down off) to the first GATE_P falling below 80 % (pull-up on), negative where they overlap |

Leakage in an edge window is taken as the drawn current at the window's end, where the input has not yet started its next edge. The greatest and least values are taken by one pair of functions (`greatest`, `least`), which peak currents, delay, transition, skew and dead time all use.

Dead time is taken over any number of gates, so the same function gives the dead time within one leg (one slice's GATE_P and GATE_N) and between the legs of the enabled slices. A gate turning off counts at its last crossing into the off level in the window and a gate turning on at its first crossing into the on level, so a gate that glitches gives the shorter dead time. As everywhere in the module, a value on the level counts as above it.

A measurement fails, naming the file and the signal, when the input does not sit within 1 % of its rail before an edge, when an output does not cross 50 % in a window or crosses it and comes back, when it does not start beyond 20 % (or 80 %) or does not reach the far threshold, and when the file holds less than one whole cycle for the energy. A dead time fails, naming the gate by its node (or by its place in the list, as GATE_P 2), when a gate does not cross its level in the window, when no GATE_P or no GATE_N is listed, when a gate's waveform has another length than the time, when the window lies outside the waveform, and, on the command line, when the listed gates do not all move the same way in an edge.

## Command line

    aglo measure FILE --vdd V --input NODE --outputs NODE[,NODE...] --vdd-source SOURCE
                 --vss-source SOURCE [--deck DECK] [--crowbar UP,DOWN]
                 [--dead-time P,...:N,...] [--keep]

It prints one line per input edge and the energy last, in ps, uA, fC and fJ.

    edge=rise delay_ps=10.2 transition_ps=60 peak_vdd_ua=1200 peak_vss_ua=0 charge_fc=120 skew_ps=0
    edge=fall delay_ps=10.2 transition_ps=60 peak_vdd_ua=0 peak_vss_ua=1200 charge_fc=0 skew_ps=0
    energy_fj=72

With `--deck`, the deck is run first in FILE's folder, which is made and given the kit's .spiceinit. `--crowbar` adds `crowbar_fc` to each edge line. `--dead-time` adds `dead_time_ps` from the GATE_P nodes before the colon and the GATE_N nodes after it. The gates move the way the first GATE_P arrives in that edge (its last 50 % crossing), and an edge where any listed gate, GATE_P or GATE_N, moves the other way is refused. FILE is deleted once it is measured, unless `--keep` is given. A file that cannot be measured is kept, and the message names it.

## Hand calculation

benches/hand_calc.sp charges a 100 fF capacitor from VDD and discharges it into VSS with B-sources that carry C dV/dt of an ideal 100 ps ramp. OUT's 50 % crossing follows the input's by 10 ps, so OUT starts to move 40 ps before the input reaches 50 %. The output above was printed by

    build/cmake/aglo measure build/hand_calc/hand_calc.data --deck benches/hand_calc.sp --vdd 1.2 --input in --outputs out --vdd-source vvdd --vss-source vvss

| figure | hand calculation | measured |
|---|---|---|
| peak VDD current, rising edge | C·VDD/T = 1200 uA | 1200 uA |
| peak VSS current, falling edge | C·VDD/T = 1200 uA | 1200 uA |
| charge, rising edge | C·VDD = 120 fC | 120 fC |
| charge drawn, falling edge | 0 | 0 |
| energy per transition | C·VDD²/2 = 72 fJ | 72 fJ |
| delay | 10 ps | 10.2 ps |
| transition | 0.6·T = 60 ps | 60 ps |

The delay is 0.2 ps long because the B-sources' `ddt` lags the drive ramp by a fraction of the 1 ps step. tests/checks/test_hand_calc.py runs the same command and requires every figure within 1 % (the delay within 0.5 ps), and the waveform file gone afterwards. The ngspice run and the measurement took 0.06 s here. The pytest module, with the dead time cases below, took 1.36 to 1.40 s over three runs on a shared machine.

benches/hand_dead_time.sp drives a GATE_P node and a GATE_N node with ideal 100 ps ramps from rail to rail. The rising input edge moves the gates down, GATE_N first, with GATE_P's 80 % point 37 ps after GATE_N's 20 % point. The falling input edge moves them up, GATE_P first, with GATE_N's 20 % point 12 ps before GATE_P's 80 % point. The figures below were printed by

    build/cmake/aglo measure build/hand_dead_time/hand_dead_time.data --deck benches/hand_dead_time.sp --vdd 1.2 --input in --outputs gate_p,gate_n --vdd-source vvdd --vss-source vvss --dead-time gate_p:gate_n

| figure | set in the deck | measured |
|---|---|---|
| dead time, rising input edge (gates down) | 37 ps | 37 ps |
| dead time, falling input edge (gates up) | -12 ps | -12 ps |

The run and the measurement took 0.10 to 0.11 s over three runs. tests/checks/test_hand_calc.py reads the two dead times from the deck's .param line and requires each within 0.5 ps. The same file has the must-fail cases, each of which must miss both edges. With the gates exchanged (`--dead-time gate_n:gate_p`), so that each gate is read at the other level, the command prints -157 and -108 ps. Copies of the deck with the dead times swapped between the edges or with their signs changed are measured against the original values. The command's refusals are checked there as well (a list without a colon or with an empty side, gates moving different ways, a node that is not in the file), and each must keep the waveform file.

## Tests

tests/unit/test_measure.cpp writes synthetic waveforms in wrdata's format and measures them. It covers the supply sign rules, peak currents, delay, transition and skew with unequal waveforms in both orders, inputs that leave their rail by 0.99 % and 1.01 % of VDD, outputs that stop at 49.9 % and 50.1 % or at 20.1 % and 19.9 %, current at the window's closing bound, current drawn wholly before the input's 50 % crossing, leakage in the energy, crowbar overlap, refused files, and ngspice runs that exit with an error status, report an error or leave no output.

The dead time cases use ideal ramps with known answers in both gate directions. They cover one leg with a gap and with an overlap, unequal legs with the last-off and the first-on leg first and last in the list, crossings 0.5 ps inside and outside either bound of the window, samples exactly on the level, gates stopping on it, just short of it or just past it, gates that glitch on the off side and on the on side, every refusal, and the whole-file measurement with two legs per kind in all four orders, gates moving different ways and gates that never reach their levels.

The fault peak_minimum (tests/faults/peak_minimum.patch) takes the peak as the least value in the window. signoff/ag.toml plants it and runs tests/faults/run_measure_tests.sh, which builds test_measure in build/fault-measure inside the copy and prints `MEASURE TESTS PASS` or `MEASURE TESTS FAIL`. test_measure links only the simulation and measurement sources (the aglo_measure library), so the copy compiles three files and the test.
