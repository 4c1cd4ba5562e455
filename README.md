<!-- ---------------------------------------------------------------------------------------------
     README.md : kayspreadsynth overview, results and set-up
     --------------------------------------------------------------------------------------------- -->

# kayspreadsynth

kayspreadsynth is a 5 GHz spread-spectrum clock generator for the transmit clock of a serial-link
PHY, designed in ASAP7 FinFETs at 0.7 V ±5 % from −40 to 125 °C. It is a charge-pump PLL that
multiplies a 300 MHz reference by 16 + 2/3, with a 0.5 % down-spread triangle at 31.25 kHz from
a first-order accumulator. It is a pre-layout design on the kit's predictive models.

Its feedback divider carries the Extended True Single Phase Clock (E-TSPC) dual-modulus prescaler
of «A 4 GHz Dual Modulus Divider-by 32/33 Prescaler in 0.35 µm CMOS Technology» (sections 2 and 3),
brought to this process as a 16/17 divider at 0.7 V. A TSPC divide-by-2 clocks a half-rate 4/5
state machine whose n and p fo-data chains drive one shared output, followed by an asynchronous
TSPC divide-by-4.

```
 ref 300 MHz ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco (3-stage ring, 16 bands) ──► buf ──┬──► drv ──► clk_out
                  ▲             ▲ trim   ▲ pchg, vpre      ▲ band, cal, vcal                │
                  │ div         │ ibias  │                 │                                ▼
                  └──────────── presc (÷2 TSPC, E-TSPC 4/5 at clk/2, async TSPC ÷4) ◄── mc ─┐
                                  │ div ≈ 300 MHz        │ cnt = clk/2 ≈ 2.5 GHz             │
                                  ▼                      ▼                                   │
              bias (ibias, vpre, vcal) ◄── vsel, csel ── pll_ctrl (SystemVerilog) ────────────┘
```

## 1. Results

The table below lists the figures measured so far. Each names the run that made it and whether
it comes from the model, the schematic (transistors, pre-layout) or an extracted layout. Nothing
is extracted, because nothing analog is drawn. The full list of open items is `signoff/pending`.

The ring figures are from `signoff run` (bench `ring`) at each corner and at both ends of the
temperature range, and the prescaler figures from `signoff sim` of bench `presc` at each corner,
which runs both temperatures. The loop figures are from `signoff sim` of bench `loop` at each
corner, with every analog block on transistors and the logic through d_cosim. All of them are
transistor simulations of the schematic.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| ring lowest frequency, GHz | at most 4.6 | 2.85 to 3.25 | 2.06 to 2.29 | 3.81 to 4.42 | `ring`, −40 and 125 °C |
| ring highest frequency, GHz | at least 5.4 | 6.44 to 7.68 | 5.62 to 6.54 | 7.17 to 8.66 | `ring`, −40 and 125 °C |
| least band overlap | at least 0.25 | 0.49 | 0.35 | 0.63 | `ring`, −40 and 125 °C |
| largest band step, % | plan: 4 | 6.6 | 8.8 | 4.6 | `ring`, −40 and 125 °C |
| vco and buf power, mW | plan: 3 and 1.5 | 1.88 | 1.25 | 2.79 | `ring`, −40 °C |
| prescaler highest input, GHz | at least 6.5 | 9 or more | 9 or more | 9 or more | `presc`, −40 and 125 °C |
| prescaler lowest input, GHz | at most 3.5 | 2 or less | 2 or less | 2 or less | `presc`, −40 and 125 °C |
| divide-by-2 highest input, GHz | the ring's top band | 10 or more | 10 or more | 10 or more | `presc`, −40 and 125 °C |
| mc window, ring cycles after div rises | | 5.7 to 7.8 | 5.7 to 7.7 | 5.8 to 7.8 | `presc`, −40 and 125 °C |
| loop frequency error after 150 cycles, ppm | at most 100 | 55 | 51 | 4.1 | `loop` |
| loop supply power with spread on, mW | at most 20 at tt | 2.06 | 1.41 | 3.17 | `loop` |
| phase error at the first comparison, degrees | | 14.5 | 18.8 | 21.4 | `loop` |
| cnt while the prescaler's reset holds, GHz | | 2.50 | 2.50 | 2.50 | `loop` |

The loop bench presets the band and vctrl for 5 GHz at each corner, releases the prescaler just
after a reference edge with the detector and pump already on, and runs 150 reference cycles. The
frequency error is the mean ring frequency over the last 12 reference cycles against the mean
ratio times the reference. A run takes about 31 minutes at tt and ss and 40 minutes at ff (3 ps
steps) with runs sharing the machine, at or over the 30-minute line of the specification. The power is that of the analog blocks only,
because the logic runs in d_cosim.

The prescaler bench searches a grid from 2 to 9 GHz (10 GHz for the divide-by-2 alone), and every
point divided right, so its figures are the ends of the grid. At ff and 125 °C a separate run of
the same bench gave right divisions down to 0.75 GHz and wrong ones at 0.5 GHz, which is the
dynamic-node leakage floor.

The ring's gate follows each `vcal` tap within 0.22 mV four reference cycles after `csel`
changes (`make cal`, tt). The pump's up/down mismatch before trim is 1.0 % at tt and 2.6 % at ss
(code 7, vctrl 0.5 V) from `bench/pump.sp`, a bench that is not yet in the sign-off.


## 2. Set-up

The project needs `signoff`, the sign-off command installed on this machine kind, besides
ngspice 45 with OSDI, Verilator, a C++17 compiler and the ASAP7 kit under `$PDK_ROOT`. The last
line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the pending list.

On a fresh machine two commands do all set-up and runs:

    make loop          # builds the logic and tools, then runs the transistor loop for 40 cycles (CORNER=tt|ss|ff)
    make test          # builds everything, runs the own tests and the whole sign-off, prints the pending list

`make test` also runs `make cal`, the ring gate's settling against each `vcal` tap, which no row
of the specification reads. `.ci/run` installs what is missing and calls `make test` with an empty
`HOME`.

## 3. Layout of the tree

The folders are listed below.

| folder | contents |
|---|---|
| `analog/` | one hand-written subcircuit a block, and `pll.sp`, which only connects them |
| `rtl/` | `pll_ctrl` in SystemVerilog, and the wrapper for ngspice's d_cosim |
| `bench/` | ngspice decks, the loop bench's register writes and its measurement program |
| `bench/standin/` | behavioural stand-ins used only to bring the loop up, never in the IP |
| `tests/` | own tests of the measurement program (`cases/`, `fixtures/`) |
| `signoff/` | sign-off configuration, the locked limits copy and `pending` |
| `doc/` | design review table and design failures |
