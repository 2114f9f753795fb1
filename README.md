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
core a few percent below its operating point whatever the supply, so VREF does not overshoot when the
amplifier takes over. KICK drives nothing in the start-up for now (see the pending list). A two-stage Miller buffer drives VREF. While FASTCHG is high a slew enhancer, which has no
output within 25 to 40 mV of balance, pulls the buffer's output stage on, so releasing FASTCHG
moves nothing. The power-down cell clamps every node to a rail.

## Results

Every figure below comes from one run of `signoff run signoff/safestartref.toml` on the schematic
(transistor level, with estimated wire loads, the sequencer through d_cosim in the wake-up runs),
which ended SIGNOFF OPEN. None comes from the model or from an extracted layout, since neither is
built yet.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| Wake-up, PD falling to VREF within 0.5% | at most 8 us | 6.27 us | slow_hot (3.44 to 6.27 over the four corners) | met |
| Wake-up after a 100 ns PD pulse (project row) | at most 8 us | 6.08 us | slow_hot (3.46 to 6.08) | met |
| READY after VREF's last entry into the band (project row) | at least 0 us | 2.36 us | slow_hot (2.36 to 5.19) | met |
| VREF drift over the last microsecond of the wake-up run (project row) | -0.3 to 0.3 mV | below 0.001 mV | all corners | met |
| VREF step when FASTCHG falls (project row) | at most 1 mV | 0.18 mV | fast_hot | met |
| VREF at typical | 0.594 to 0.606 V | 0.5966 V | typical | met |
| VREF at both temperature ends | 0.582 to 0.618 V | 0.5937 to 0.6001 V | fast_hot 125 C, slow corners 125 C | met |
| Temperature coefficient, box method | at most 100 ppm/C (stretch 40 at typical) | 19.9 ppm/C, 11.6 at typical | fast_hot | met |
| VREF spread, 3 sigma over mean, 30 samples | at most 4% (sigma/mean 1.333%) | sigma/mean 0.97% | typical, 27 C | met |
| Supply rejection, DC, 1.08 to 1.32 V | at least 40 dB | 46.2 dB | slow_hot | met |
| Active supply current, load included | at most 70 uA | 47.9 uA | typical | met |
| Power-down current | at most 0.5 uA | 0.162 uA | fast_hot, 1.32 V, 125 C | met |
| Core loop phase margin | at least 45 deg | 64.9 deg | fast_hot | met |
| Buffer phase margin, 10 pF and 100 pF, both modes | at least 45 deg | 53.5 deg | fast_hot, 100 pF | met |
| VREF after a 10 us and a 1 ms supply ramp | 0.582 to 0.618 V | 0.5937 V | fast_hot, 125 C | met |
| VREF after a 10 us ramp, 10 mismatch samples (project row) | 0.582 to 0.618 V | 0.5902 V | slow_cold | met |
| Core branch current, every DC and mismatch run (project rows) | 1.6 to 3.4 uA | 2.16 to 2.68 uA | all corners | met |
| Wake-up at typical, stretch | at most 3 us | 4.19 us | typical | missed, not binding |
| Model against transistors, sequencer bench, reset test, flow | see the specification | not built |  | pending |

Rows not yet met stand in `signoff/pending` with their reasons, which CI prints.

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
| `xschem/` | the five analog leaves, schematics and symbols, and the scripts that type them out |
| `netlist/` | the hand-written levels `bandgap` (core and amplifier) and `safestartref` (top) |
| `rtl/` | the sequencer |
| `benches/` | ngspice decks, one a bench |
| `measure/` | the figures computed from the tables that the decks write |
| `layout/` | the KLayout script that draws `bandgap_core`, `error_amp` and `bandgap`, the PNG's generator, the own rule check and the `selft=0` step |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurements, planted faults (`tests/faults/`) |
| `doc/` | design review, design failures, crossings, mismatch breakdown, schematic against extracted, layout PNG |

## Tools

The project needs the `signoff` command, which judges every row of the specification on the
project's benches and checks the drawn cells (DRC, LVS and extraction through the kit's KLayout deck,
Magic and Netgen). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list. It also needs xschem, ngspice (with d_cosim and Icarus Verilog's
libvvp), Icarus Verilog, KLayout with its Python module, Python 3 with NumPy and pytest, and the
IHP SG13G2 kit under `$PDK_ROOT`.

| Command | Does |
|---|---|
| `make all` | netlists the leaves, builds the sequencer image, draws the layout and writes the `selft=0` extraction into `build/pex/` |
| `make test` | the tests of the measurements, the rule script and the `selft=0` step |
| `make layout` | the GDS of the three drawn cells into `build/gds/` and `doc/bandgap_layout.png` |
| `make rules` | the project's own LU.b and wide-metal spacing check on the drawn cells |
| `make wakeup` | the whole-macro wake-up at the typical corner, with the sequencer through d_cosim |
| `make -j3 crossings` | each block's shortest bench and the wake-up at the crossing corners (see doc/crossings.rst) |
| `make mismatch` | the VREF spread with each mismatch source alone (see doc/mismatch.rst) |

`bash .ci/run` installs what is missing, builds everything, runs the tests and the rule check, prints
the pending list and runs `signoff run` on both configurations.
