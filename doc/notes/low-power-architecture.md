# Low-power architecture of the drawn macro

## Failure

The low-power current bench reads 6.38 uA at typ on the extracted column and timing column with the routed sequencer (CI run of 3a309b3), against the specification's 4 uA. The split of that run (section 5.2 of the plan, 'The drawn macro') puts 2.44 of the columns' 3.29 pC in the amplifiers and latches, 0.94 pC in the lines, 1.06 pC in the sequencer, 0.79 pC in the control drivers and 0.96 pC in the decoder. Three attempts on the column's layout alone left it at 6.11 uA or above (note 'Low-power current above the limit').

## Change

The change below is sized against the budget of section 5.2 (3.31 pC an operation). It keeps the specification's sensing: the lines drive only the gates of the 2.0/0.35 um input pair, a narrow SET tail starts the decision, and the outputs precharge to VDD. The cells, reference paths, lines, write driver and replica timing keep their devices.

### 1 Amplifier and latch tile

| Item | Now | Changed |
|---|---|---|
| layout | amplifier and latch devices spread by the row placer over many Metal3 tracks; 3.5 to 10 fF of wire on each net | one hand-placed tile per amplifier at fixed coordinates, with its detectors and latches; input pair mirrored about the tile's axis with dummies; each internal net 1 to 2 fF of wire on Metal1 and Metal2 |
| amplifier rest state | outputs and x nodes precharged in the first half of count 0 (SA_PRE_N with PRE_N); the last decision is held through the idle time | the amplifier rests precharged whenever no read or compute wordline is up and SET is low: SA_PRE_N = RWL_EN or SET, so the precharge starts only once the tail is off |
| x nodes | precharged to VDD by two 0.15/0.13 um PMOS | unchanged; only their wire is cut |
| detectors | four inverters, one pair per amplifier, switching near 0.4 V | kept, one pair per amplifier, minimum size |
| latch | NAND SR latch behind two NAND load gates (set_n and reset_n nodes) | cross-coupled inverter pair, long and weak, written by two NMOS stacks (detector output and load level) on q and qb; one inversion and the set and reset nodes are gone |
| LD_CMP, LD_RD | pulses inside WL_EN, each on its own driver | levels: LD_CMP is the held compute code and LD_RD the held read code; they change only at an accepted ready edge, when every amplifier rests precharged with both detectors low, so a change of level loads nothing |

Expected charge at typ, pC an operation (section 5.2 measured, budget, expected):

| Part | Measured | Budget | Expected | Why |
|---|---|---|---|---|
| x nodes | 0.97 | 0.30 | 0.47 | wire 8 to 1.5 fF, full swing kept |
| amplifier outputs | 0.44 | 0.30 | 0.22 | wire on the tile |
| detectors and latch load gates | 0.40 | 0.15 | 0.12 | no load-gate node; LD lines still |
| latch set and reset nodes | 0.34 | 0.12 | 0.00 | nodes removed |
| latch q and pins | 0.29 | 0.22 | 0.25 | pins toggle with the data |
| lines, kickback included | 0.94 | 0.50 | 0.86 | the kick is the pair's channel charge; what it costs is the charge lost where a line is kicked below ground |
| cells | 0.02 | 0.02 | 0.02 | |

### 2 Sequencer

Its count stays as it is (operation counts of section 3 of the plan, both modes). The clocking changes: the count flops see gated edges only while an operation runs; OP and MODE are loaded only on an accepted ready edge; the kit's latch clock gate stays, because only a gate that samples OP on the raw clock can turn the gated clock on safely, and its CLK pin (about 5 fF) is the only load that an idle cycle switches. The half-count flop is cleared from the rising-edge side, so a gated-off falling edge cannot leave it in the second half. The flow builds no clock tree for the seven flops. The outputs change as sections 1 and 3 say: SA_PRE_N follows RWL_EN, LD_CMP and LD_RD are levels. The flow stays at 0 markers and non-negative slack at slow and fast with the 5% derate, and the sequencer bench stays at 0 failures on the RTL and the routed gates. Expected 0.45 pC (1.06 measured, 0.28 of it idle).

### 3 Control drivers

SA_PRE_N is driven from RWL_EN or SET, next to the SET driver, so that the precharge never overlaps the tail. LD_CMP and LD_RD are levels (section 1). PRE_N keeps its own net, because the lines must be precharged only in the first half of count 0 while the amplifiers rest precharged for the whole idle time. Every driver is sized to its drawn load. Expected 0.42 pC (0.79 measured): PRE_N and SET keep their loads, SA_PRE_N about 0.08 pC, LD_CMP near zero in a run of computes.

### 4 Decoder and wordline drivers

The local STOP lines are driven only in the groups of four rows that hold a selected row (at most two groups in a compute, one in a read), and RWL's own STOP in every read and compute, through a gate equal to a group's. WL_EN reaches the rows through the low predecode lines, gated there, in place of a WLG net into all sixteen row gates. RWL takes the same gates from WL_EN as a data wordline and a dummy predecode line with a predecode line's four loads, so it still rises with them. The estimated wires of the undrawn periphery (predecode lines, the gated enable, local STOP and STOP_N, SET_N from the detector to its driver) are added before the figure is taken. Expected 0.69 pC (0.96 measured) before the wires.

### 5 Timing column

Unchanged in topology. SET_N carries its estimated wire. Expected 0.25 pC (0.28 measured).

### Total

Expected 3.6 pC an operation after the review (section 8 of the design review), so about 3.6 uA at one operation per microsecond, against the 3.6 uA the row is held to here and the specification's 4 uA. The margin is nil, so the lines' loss below ground is the next lever: a line pulled by two cells must not be kicked below ground when SET fires.

## Cases to be run

| Case | Where |
|---|---|
| amplifier memory: each of the four earlier results, then the decision with the input at the offset limit | offset bench, decision after an opposite decision and each mode's rest |
| idle with SET high: amplifier current over the idle window, and standby right after a compute | lp_current windows, standby bench |
| offset at the lower and the higher common mode at all five corners | offset bench |
| kickback into a line that no cell pulls, and the separation at SET | macro bench |
| result latches across a MODE change, and a read after a compute | macro bench, sequencer bench |
| sequencer invariants with the new clocking | sequencer bench, RTL and routed gates |
| standby at fast and 70 C with the amplifiers resting precharged | standby bench |
| wordline end at slow with the estimated periphery wires, RWL against the data wordlines | disturb bench, decoder bench |

## As built

The change was built as above with three departures, each with its own note.

| Item | Built | Why |
|---|---|---|
| WL_EN path | the buffered WLG kept, with its estimated wire; only the local STOP lines are gated by group | gated low predecode lines crossed 0.25 ns later at slow and saved no charge in a compute (note 'Gated predecode too slow at the slow corner') |
| RWL path | the same gate count from WLG as a data row, with no dummy predecode line | follows from the kept WLG; the disturb bench prints the skew of RWL against the wordlines |
| amplifier | tail 0.30/0.50 um and input pair 2.80/0.25 um in place of 0.50/0.13 and 2.00/0.35 um | the offset at VDD-0.1 V missed the limit at fast and fs (note 'Sense amplifier offset above the limit at the unpulled line's level') |

The low-power current of the built change is given with each attempt in the note 'Low-power current above the limit'. The expected 3.6 pC was not reached. The amplifier and latch tile saved 0.36 pC an operation against the expected 1.3 pC, because the amplifier outputs, the latches' qb and the control nets kept 5 to 10 fF of wire each, and the periphery saved 0.12 pC against 1.25 pC, because the decoder rose by 0.2 pC once its nets carried their estimated wires.
