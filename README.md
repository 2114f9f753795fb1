# safestartref

safestartref is a sub-1 V bandgap reference hard macro for IHP SG13G2. It delivers a buffered 0.6 V
(VREF) that wakes from power-down to within 0.5% of its final value in 8 us, so that supervisors and
regulators can duty-cycle their reference. It runs from 1.08 to 1.32 V on sg13_lv devices, from
-40 to 125 C, with a 10 MHz sequencer clock.

```
             VDD                                                   VDDD
              |                                                      |
  PD ----+--> power_down --- pd/pdb to every block, clamps on pgate, a, b, vbg, VREF
         |
  KICK ---------> startup ----------+ pgate (pre-biased while the core is off)
                      | core_ok     |
               +------+------------ bandgap ---------------------+
               | error_amp  (a, b) -> pgate                       |
               | bandgap_core  pgate -> mirrors -> Q1/Q2, R1 R2 R3 | vbg 0.6 V, ibuf
               +--------------------------------------------------+
                                    | vbg, ibuf
  FASTCHG ------> output_buffer ----+----> VREF (10 pF || 100 kohm)

  sequencer (rtl/sequencer.sv, VDDD): clk, rst_n, pd, cycles[6:0] -> kick, fastchg, ready
```

The core is a current-mode (Banba) bandgap with 16 and 128 npn13G2 emitter units and rppd
resistors. Its error amplifier is a two-stage Miller amplifier whose compensation capacitor returns
through a PMOS common-gate current buffer, which removes the right-half-plane zero at a few
microamps. The amplifier has its own rppd bias reference, so no bias inside the core loop follows
`pgate`. A self-biased start-up compares node a with a replica of R2 fed from `pgate`, pre-biases
`pgate` while the core is off, and holds the amplifier's stages tied (`core_ok` low) until the core
runs. The pre-bias is set by a servo on node a (a copy of Q1 against a twin of Q2), which lands the
core 5 to 11% below its operating point whatever the supply, so VREF does not overshoot when the
amplifier takes over. A bleed holds the twin's mirror in conduction from the release, so the servo
does not wait on its own collector node in the cold. KICK drives nothing in the start-up yet: a
start-up that KICK drives and that waits on nothing slower than the core was planned, reviewed and
tried, and is not in this release (doc/startup.rst). A two-stage Miller buffer drives VREF. While FASTCHG is high a slew
enhancer, which has no output within 25 to 40 mV of balance, pulls the buffer's output stage on,
so releasing FASTCHG moves nothing. The power-down cell clamps every node to a rail.

The sequencer (`rtl/sequencer.sv`) has a self-checking testbench and a reset test in Icarus
(`tests/logic/`) and goes through the stock OpenROAD flow on sg13g2_stdcell (`flow/`). A Verilog-A
model (`model/safestartref.va`) gives VREF against temperature and supply and the wake-up as
continuous dynamics: a dead time, a rise fitted at 10, 50 and 90% of the core's start, a last
settling stage and the buffer's input threshold. The `model` bench fits it at each corner from
block benches and compares its wake-up, and the time VREF reaches half its final value, with the
transistors'. The datasheet is doc/datasheet.rst.

## Use

```
make test       # builds the leaves' netlists, then runs every test of the project
make signoff    # builds everything, then runs signoff on each configuration in signoff/
```

`make signoff` takes about an hour on 8 cores. Its last line for each configuration is the
verdict, and only SIGNOFF PASS is signed off. The other commands are listed under Tools.

## Results

Every figure below but the schematic spread comes from `.ci/run` in a clean clone of commit ea206ea,
with an empty HOME, in 3749 s on 8 cores, with a development simulation at the lowest priority
beside it: `signoff run signoff/safestartref.toml` ended SIGNOFF OPEN, with its one missed row on
the pending list, and `signoff run signoff/bandgap.toml` ended SIGNOFF PASS. The clone had no
locked limits beside it, so the lock check of that run was not applicable; the configurations
include the project's committed copy of the locked limits. Later commits change documents, schematic text that the netlists do not carry, and the pending list only. In
the column "From", *extracted* means that the drawn block `bandgap` (core, error amplifier and
their joining wires) ran from its extracted layout with `selft=0`, while the start-up, output buffer
and power-down cells, which are not drawn, ran from their schematics. *Model* is a figure of the
Verilog-A model fitted at that corner. The sequencer acts through d_cosim in the wake-up runs. The
datasheet (doc/datasheet.rst) has the same table with its curves.

| Row | Limit | Worst figure | Corner | From | Status |
|---|---|---|---|---|---|
| Wake-up, PD falling to VREF within 0.5% | at most 8 us | 6.72 us | slow_cold (3.01 to 6.72 over the four corners) | extracted | met |
| Wake-up after a 100 ns PD pulse (project row) | at most 8 us | 6.12 us | slow_cold | extracted | met |
| Wake-up, 30 mismatch samples (project row) | at most 8 us | 7.12 us | slow_cold (6.15 to 7.12) | extracted | met |
| Wake-up, mean plus three sigma of the 30 mismatch samples (project row) | at most 8 us | 7.36 us | slow_cold | extracted | met |
| Wake-up with the sequencer on 1.08 V and VDD at 1.32 V, and the reverse (project rows) | at most 8 us | 3.01 us and 6.73 us | fast_hot and slow_cold | extracted | met |
| READY after VREF's last entry into the band (project row) | at least 0 us | 1.91 us | slow_cold | extracted | met |
| VREF overshoot in the wake-up (project rows) | at most 3% | 0.17%, 0.30% over the mismatch samples | typical, slow_cold | extracted | met |
| VREF drift over the end of the wake-up run (project row) | -0.3 to 0.3 mV | -0.027 mV | slow_hot | extracted | met |
| VREF step when FASTCHG falls (project row) | at most 1 mV | 0.17 mV | fast_hot | extracted | met |
| VREF at typical | 0.594 to 0.606 V | 0.5966 V | typical | extracted | met |
| VREF at both temperature ends | 0.582 to 0.618 V | 0.5935 to 0.6002 V | fast_hot 125 C, slow corners | extracted | met |
| Temperature coefficient, box method | at most 100 ppm/C (stretch 40 at typical) | 21.0 ppm/C, 11.7 at typical | fast_hot | extracted | met |
| VREF spread, 3 sigma over mean, 30 samples | at most 4% (sigma/mean 1.333%) | sigma/mean 0.973% (2.92% as 3 sigma, `make mismatch`, all sources); 0.815% extracted | typical, 27 C | schematic | met |
| Supply rejection, DC, 1.08 to 1.32 V | at least 40 dB | 47.1 dB | slow_hot | extracted | met |
| Active supply current, load included | at most 70 uA | 47.9 uA | typical | extracted | met |
| Power-down current | at most 0.5 uA | 0.217 uA | fast_hot, 1.32 V, 125 C | extracted | met |
| Core loop phase margin | at least 45 deg | 63.4 deg | fast_hot | extracted leaves | met |
| Core loop phase margin, drawn cells and kit devices only (analog configuration) | at least 45 deg | 63.3 deg | fast_hot | extracted leaves | met |
| Buffer phase margin, 10 pF and 100 pF, both modes | at least 45 deg | 53.7 deg | fast_hot, 100 pF | extracted | met |
| VREF after a 10 us and a 1 ms supply ramp | 0.582 to 0.618 V | 0.5935 V | fast_hot, 125 C | extracted | met |
| VREF after a 10 us ramp, 10 mismatch samples (project row) | 0.582 to 0.618 V | 0.5937 to 0.6098 V | slow_cold | extracted | met |
| Core branch current, every DC and mismatch run (project rows) | 1.6 to 3.4 uA | 2.16 to 2.68 uA | all corners | extracted | met |
| Start-up current into node a, share of the branch current (project row) | at most 0.1% | 0.084% | fast_hot | extracted | met |
| vbg of the drawn core at its operating point (project row) | 0.582 to 0.618 V | 0.5934 V | fast_hot | extracted leaves | met |
| Model wake-up against the transistors' | -15 to 15% | -5.4% (-1.5 to -5.4) | fast_hot | model | met |
| Model's time to half of VREF against the transistors' (project row) | -15 to 15% | -7.2% (-7.2 to -0.02) | slow_hot | model | met |
| Buffer's normal-mode time constant, fitted (project row) | at most 0.6 us | 0.48 us | slow_hot | model | met |
| Sequencer testbench failures, outputs unknown after reset | 0 and 0 | 0 and 0 | Icarus | RTL | met |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 78.9 ns and 0.126 ns | flow | routed | met |
| Sequencer violations after detailed routing | 0 | 0 | flow | routed | met |
| Wake-up at typical, stretch | at most 3 us | 4.40 us | typical | extracted | missed, not binding |
| Core at 90% of its nominal current after PD falls (project row, wake-up budget) | at most 1.5 us | 4.75 us (1.58 to 4.75) | slow_cold | extracted | missed, pending |

Four planted faults are caught: the error amplifier's Cc moved to the first stage (`error_amp_margin`
fails), the buffer's Cc doubled (`buffer_tau`, a figure of the model, fails), R3's layout tap one
unit off (LVS fails) and the PD synchroniser sampling pd instead of being set by it
(`sequencer_bench` fails).

The drawn cells, from the same run of the analog configuration, where DRC had no violation and LVS
matched all three:

| Cell | Area (signoff's `area_um2`) | Wiring capacitance | Layout |
|---|---|---|---|
| `bandgap_core` | 25,731 um2 | 1,899 fF | 14 by 14 npn13G2 array with Q1 in the centre and a dummy ring, 4 rows of rppd strips, interdigitated mirror row |
| `error_amp` | 26,741 um2 | 1,821 fF | common-centroid pair, load and degeneration, bias and delay strings, Cc and Cdly |
| `bandgap` | 56,972 um2 | 3,802 fF | the two, amplifier turned a quarter, joined by one Metal3 track a net |

![bandgap layout](doc/bandgap_layout.png)

doc/extracted.rst compares schematic and extracted figures at every corner, doc/crossings.rst
gives the crossing corners and doc/mismatch.rst the spread by source. Rows not yet met stand in
`signoff/pending` with their reasons, which CI prints.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | analog supply |
| VSS | ground | 0 V | analog and substrate ground |
| PD | input | VDD CMOS | power-down, active high |
| KICK | input | VDD CMOS | start-up kick from the sequencer |
| FASTCHG | input | VDD CMOS | output fast-charge from the sequencer |
| VREF | output | 0.6 V | buffered reference, 10 pF in parallel with 100 kohm |

The sequencer has `clk` (10 MHz), `rst_n`, `pd` (asynchronous), `cycles[6:0]` (static pins), and the
outputs `kick`, `fastchg` and `ready`. Once the synchronised `pd` is low, `kick` and `fastchg` are
asserted for `cycles` clock cycles and `ready` rises four cycles after they fall. The benches use
`cycles` = 80, so that READY follows the wake-up at every corner that meets the 8 us row.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five analog leaves, schematics and symbols, edited in xschem (see doc/schematics.rst) |
| `netlist/` | the hand-written levels `bandgap` (core and amplifier) and `safestartref` (top) |
| `rtl/` | the sequencer |
| `model/` | the Verilog-A model, its fit and the `model` and `buffer_fit` command benches |
| `flow/` | the sequencer's OpenROAD flow: its configuration, SDC and the script that prints slack and violations |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the figures computed from the tables that the decks write |
| `layout/` | the KLayout script that draws `bandgap_core`, `error_amp` and `bandgap`, the PNG's generator, the own rule check and the `selft=0` step |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements, the fit and the curve generator, the sequencer's testbench and reset test (`tests/logic/`), planted faults (`tests/faults/`) |
| `doc/` | datasheet and its curves (with their generator `doc/plots.py`), start-up, design review, design failures, crossings, mismatch breakdown, schematic against extracted, schematics |

## Tools

The project needs the `signoff` command, which judges every row of the specification on the
project's benches and checks the drawn cells (DRC, LVS and extraction through the kit's KLayout deck,
Magic and Netgen). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list. It also needs xschem, ngspice (with d_cosim and Icarus Verilog's
libvvp), Icarus Verilog, OpenVAF, KLayout with its Python module, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and matplotlib, and the IHP
SG13G2 kit under `$PDK_ROOT`.

| Command | Does |
|---|---|
| `make all` | netlists the leaves, builds the sequencer image and the model, draws the layout and writes the `selft=0` extraction into `build/pex/` |
| `make test` | the tests of the measurements, the model fit, the curve generator, the schematics, the rule script, the `selft=0` step and the sequencer's bench and flow scripts |
| `make layout` | the GDS of the three drawn cells into `build/gds/` and `doc/bandgap_layout.png` |
| `make rules` | the project's own LU.b and wide-metal spacing check on the drawn cells |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/safestartref.osdi` |
| `make logic` | the sequencer's self-checking testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, slack and routing violations |
| `make datasheet` | the datasheet's curves from a run folder (`RUN=`, default the last `signoff run`) |
| `make wakeup` | the whole-macro wake-up at the typical corner, with the sequencer through d_cosim |
| `make -j3 crossings` | each block's shortest bench and the wake-up at the crossing corners (see doc/crossings.rst) |
| `make mismatch` | the VREF spread with each mismatch source alone (see doc/mismatch.rst) |

`bash .ci/run` installs what is missing, builds everything, runs the tests and the rule check, prints
the pending list, runs `signoff run` on both configurations, draws the datasheet's curves from that
run and prints its own run time.
