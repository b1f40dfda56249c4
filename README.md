# centerstrobe

centerstrobe is a 6.4 GHz integer-N charge-pump PLL for the clock path of a DRAM interface PHY,
on the SG13G2 1.2 V CMOS process (the ihp-sg13g2 kit). It multiplies a 200 MHz reference by 32.
An LC oscillator with a 4-bit switched capacitor bank covers the process spread, and a tri-state
detector with a replica-biased 100 uA pump closes a loop of about 2 MHz bandwidth through a
passive third-order filter. It ports the 2.48 GHz synthesizer of "Noise and Jitter Analysis for
PLL-Based Frequency Synthesizer" (DesignCon 2009) to this process, and keeps its technique: an
oscillator phase macromodel driven by the perturbation projection vector (PPV), which the loop bench
extracts from small impulse injections in a transient, since ngspice has no periodic analysis.

Every analog block is a hand-written SPICE subcircuit of kit transistors, rppd resistors and
cap_cmim capacitors. The benches are ngspice decks written by Python command scripts, and the
project's sign-off is `signoff`. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
               +--------+ ref  +-----+ up/dn +------+ vctl +-------------+ vtune +----------+
 ref_in 200M ->| refbuf |----->| pfd |------>|  cp  |----->| loop_filter |------>| vco_core |
               +--------+      +-----+       +------+   |  +-------------+   |   | capbank  |
                  | clk_logic     ^ fb          ^       |                    |   | coil     |
                  v 100 MHz       |             |    vtune_preset   tune_monitor +----------+
             (pll_ctrl, not       |          ibias_cp   (hold)     (tune_low/high)   | tank
              built yet)          |             |                                    v
                            +------+   +----------------+   +------------+    clk_out 6.4 GHz
                            | div8 |<--| tspc_div2 (x2)  |<--| vco_buffer |--> 100 fF clock tree
                            +------+   +----------------+   +------------+
                     bias (beta multiplier) -> ibias_cp, ibias_vco
```

## Results

Figures come from the schematic with the kit's junction areas and estimated wire loads. No block
is drawn yet, so no figure comes from an extracted layout, and the loop model is not built yet.
Each figure names its run: `signoff sim signoff/pll.toml BENCH --corner CORNER` on 2026-12-21.

| Row | Limit | typical | slow | fast | Run |
|---|---|---|---|---|---|
| range_low (lowest band at 0.30 V) | at most 6.24 GHz | 6.177 | 6.072 | 6.215 | vco, schematic |
| range_high (highest band at 0.85 V) | at least 6.56 GHz | 6.646 | 6.593 | 6.634 | vco, schematic |
| band_overlap | at least 20% | 64.5 | 63.9 | 66.0 | vco, schematic |
| divider_recovery | at most 8 cycles | 5 | 5 | 5 | divider, schematic |
| startup_time (project row) | at most 0.5 us | 0.070 | 0.083 | 0.064 | startup, schematic |
| lock_typical, lock_every_corner | at most 50 ps | 25.5 | 22.2 | 26.5 | loop settling run, PPV macromodel around the transistor pump |
| lock_count | 32 in each of 10 cycles | 32 | 32 | 32 | loop ten-cycle run, transistors |
| lock_correction | 0.5 to 2 | see below | | | loop ten-cycle run, transistors |
| power | at most 35 mW | 12.8 | 9.5 | 15.2 | loop ten-cycle run, transistors |

The rows that the ripple, pump, refspur and model benches, the logic and the flow will measure are
not built yet, and signoff/pending lists each of them with its reason. The whole closed loop on
transistors at typical is recorded in [doc/loop_full.rst](doc/loop_full.rst).

## Using it

You need `signoff` (the project's sign-off tool), ngspice 45 with the kit's OSDI models, the
ihp-sg13g2 kit under `PDK_ROOT`, GNU make and Python 3.11 with venv. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list, and the design is not signed off.

Two commands do all the set-up on a fresh machine (they create `.venv` with the packages of
requirements.txt):

```
make loop    # main job: the locked loop at typical, prints its figures, writes build/plots/lock_transient_typical.png
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make loop CORNER=slow` runs another corner. `make vco`, `make divider` and `make startup` run
one bench at typical, and `make loop-full` runs the whole closed loop on transistors (about an
hour).

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file; pll_analog.sp is the analog top and only instantiates the cells |
| benches/ | command benches that signoff runs at each corner, and the PPV macromodel of oscillator and dividers |
| centerstrobe/ | measurement and simulation code of the benches (edges, phase error, PPV fit, lock figures) |
| model/ | the loop model (not built yet) |
| signoff/ | pll.toml, the locked pll.limits.toml and the pending list |
| tests/ | pytest tests, planted faults (tests/faults/), test inputs |
| doc/ | datasheet, design review table, control logic description, design notes, plots |
