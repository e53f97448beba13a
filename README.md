# daplaneclock

daplaneclock is a 625 MHz five-phase receive-clock PLL on SKY130, shared by four lanes of a 5x blind-oversampling receiver at 625 Mb/s per lane. It is an integer-N charge-pump PLL with a 25 MHz reference and N = 4P + S from 20 to 30, so it covers 500 to 750 MHz. The five phases are 72 degrees apart, which steps 320 ps through each bit at 625 MHz. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 110 C.

The oscillator is a five-stage current-starved single-ended ring. Its starving devices are split into a base leg and switched legs of 1, 2, 4 and 8 units, which select one of 16 bands, and the PMOS starving mirror is referenced to VDD so that the PMOS current rejects supply ripple. The divider is a pulse-swallow divider of TSPC cells: a divide-by-4/5 prescaler followed by program and swallow down-counters. The other blocks are a tri-state PFD with a reset delay and a pflag window detector, a source-switched charge pump with long-channel sources, a second-order passive filter with hold and preset switches, a constant-gm bias with start-up, and five phase buffers that each drive a 200 fF lane spine.

```
            +------+  up/dn  +------+ icp  +--------+ vctrl +----------------------+ taps +---------+ ph0..ph4
 ref ------>| PFD  |-------->| pump |----->| filter |------>| V-to-I + 5-stage ring |----->| buffers |---------> lanes
   (buffer) |      |         +------+      | (hold, |       | band legs, VDD mirror |      +---------+  200 fF each
            |      |--> pflag              | preset)|       +----------------------+
            +------+                       +--------+                 | tap0 (feed inverter, dummies on the other taps)
                ^ fdiv   +-----------+  +----------------+            v
                +--------| P and S   |<-| TSPC 4/5       |<-----------+
                         | counters  |->| prescaler (MC) |
                         +-----------+  +----------------+
   bias (constant-gm, start-up) feeds the pump and the V-to-I floor
```

The phases in time order are taps 0, 2, 4, 1 and 3 of the ring, brought out as ph0 to ph4.

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the `signoff sim` run that made it. Rows that are not met or not built yet stand in `signoff/pending`.

RESULTS_TABLE

## Tools

The project needs these tools on the PATH: ngspice (45 or later, with XSPICE for the behavioural bring-up models), `signoff`, and Python 3.10 or later with NumPy, SciPy, Matplotlib and pytest. The SKY130 PDK must be under `$PDK_ROOT/sky130A`.

`signoff` is the project's sign-off. It runs the benches named in `signoff/daplaneclock.toml` at the typical, slow and fast corners and holds every figure to the limits in `signoff/daplaneclock.limits.toml`, which is a locked copy of the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

## Use

Set up the Python packages once, then run the typical-corner loop:

```
python3 -m pip install numpy scipy matplotlib pytest
make loop CORNER=tt
```

Run the tests (this is what `.ci/run` calls):

```
make test
```

| target | what it runs |
|---|---|
| `make loop CORNER=ss` | the whole transistor PLL at one corner, from preset band and vctrl with a phase error |
| `make osc CORNER=ff` | tuning table, band overlap, Kvco, pushing and divider counts at one corner |
| `make signoff` | `signoff run` on the whole configuration, every corner |
| `make block BENCH=vco CORNER=ss` | one block's design bench from `benches/blocks/` |
| `make plots` | the tuning curves and the lock transient in `plots/` |

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one leaf block a file, hand-written SPICE on the PDK's devices |
| `circuits/top/` | the levels above the leaves: oscillator, divider and the whole PLL |
| `benches/run.py` | the sign-off benches osc and loop |
| `benches/blocks/` | block design benches, plain ngspice decks |
| `benches/behavioural/` | behavioural blocks used only to bring the loop up, never part of the IP |
| `daplaneclock/` | measurement and bench code |
| `tests/` | pytest tests of the measurement and bench code |
| `tools/` | plot generators and the design-bench header writer |
| `doc/` | design review and design failure notes |
