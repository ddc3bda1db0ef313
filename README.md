# emblin

emblin is a fully differential, current-mode IF amplifier chain for the forward path of a bandpass
delta-sigma converter, on IHP SG13G2 with npn13G2 HBTs. It takes a 1.6 GHz differential signal from a
200 ohm source, amplifies it by about 20 dB under a 3-bit gain code, and drives the quantiser's input pair.
Its headline figure is HD3 at 400 mVpp differential output. The input voltage becomes a current once, in a
degenerated transconductor, two Gilbert gain cells scale that current, and the output loads turn it back
into a voltage.

```
 INP/INN      ef_in        gm            gain_fixed      vga             ef_out           OUTP/OUTN
 200 ohm ---> follower --> degenerated -> diodes + pair -> diodes + pair -> R_L + bleed --> quantiser
 (AC coupled) V->V         pair V->I      I->I, N1 = 2    I->I, N2(code)  + follower I->V  hv PMOS pair, 2 x 200 fF
                           \________ core ______________/        ^ DAC 8 mA, G2..G0
 IREF 200 uA --> bias --> one 100 uA reference per block, VCM_IN = VCC - 0.1 V
```

## Results at typical

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment (build/venv), netlists the schematics into build/xschem and characterises the chain at typical with `signoff sim`, printing every figure of every testbench |
| `make test` | runs the measurement code's pytest cases, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

CI (`.ci/run`) installs what the build needs and runs `make test`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. It runs every testbench at every corner and under mismatch and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | the leaf cells' schematics, netlisted with the kit's rc file through `xschemrc` |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, scipy, pytest and matplotlib | the measurement code in model/, installed from PyPI into build/venv |
| make, patch, rsync | the build, and signoff's planted faults |

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one xschem schematic and symbol per block: bias, ef_in, gm, gain_fixed, core (gm and gain_fixed), vga, dac, ef_out |
| top/emblin.spice | the top subcircuit `emblin INP INN OUTP OUTN G2 G1 G0 IREF VCC GND` |
| benches/ | plain ngspice testbenches and their shared includes (source, quantiser load, reference, gain pins) |
| model/ | the raw-file reader, the harmonic extractor and the post steps of the testbenches |
| tests/ | pytest cases, self-made inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the copy of the locked rows and the list of open items |
| doc/ | the design review of the plan |
| notes/ | one short note per design failure met, with its cause and fix |
