# TelemetrySarAdc

TelemetrySarAdc is a 10-bit, 500 kS/s differential SAR ADC hard macro for the
I or Q baseband of a narrowband telemetry receiver, on the SKY130 PDK. It runs
from 1.8 V plus or minus 5 % between -40 C and 85 C. The converter uses
Vcm-based switching on a binary array of 512 MIM units a side. Two
flipped-voltage-follower buffers drive Vrefp (1.2 V) and Vrefn (0.4 V), and a
4-bit code scales the bias of both. At start-up the logic searches for the
lowest code at which the reference still settles and adds one step of margin,
so reference power is spent only where the corner needs it.

## 1. Block diagram

```
 vinp,vinn --> sample_sw --> top plates --> comparator --> sar_ctrl (SystemVerilog)
                  ^ smp_cal (to vcm)                         |  smp, smp_cal, clkc
 vrefp_in --> refbuf_p --+                                   |  swp[8:0], swn[8:0], swh
 vrefn_in --> refbuf_n --+   cdac (2 x 512 units,            |  trim[3:0] --> refbuf_p, refbuf_n
 bias_gen --> both       |   3-way bottom-plate switches) <--+  data[9:0], valid, cal_done, cal_flag
 vcm_div (vrefp..vrefn) -+--> vrefp, vrefn, vcm rails
 +---- refnet (drawn): refbuf_p, refbuf_n, trim, Cdec, MSB switches ----+
```

## 2. Results

The figures below come from `.ci/run` on a clean clone of commit e3c9dbb
with an empty HOME, which ended with exit 0 in 84 minutes on 8 cores.
`signoff run signoff/refnet.toml` ended SIGNOFF PASS. `signoff run
signoff/tsar.toml` ended SIGNOFF OPEN: every row it failed is listed in
`signoff/pending`, and its three planted faults were caught. Transistor
figures use the extraction of the drawn `refnet` (extracted) with the other
blocks as schematics. Model figures come from `tsar_model` with parameters
measured at the same corner. The column ss_hot is ss_cold moved to 85 C
(slow transistors, 1.71 V, passives high), which the rows `settle_slow_hot`,
`first_settle_slow_hot`, `false_pass_slow_hot` and `convert_slow_hot` of
`signoff/tsar.toml` run. The critical transition fails there: the
calibration chooses code 1, which settles to 0.758 LSB at the third
decision and 0.833 LSB at the second, against 0.5 LSB. Every open row is
listed in `signoff/pending`, and the datasheet (doc/datasheet.rst) gives
the rest.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | Status |
|---|---|---|---|---|---|---|
| DC code error (LSB), extracted | at most 2 | 0.290 | 0.416 | 0.394 | 0.316 | met |
| Critical-transition settling (LSB), extracted | at most 0.5 | 0.273 | 0.160 | 0.485 | 0.758 | open at ss_hot |
| Second decision at the chosen code (LSB), extracted | at most 0.5 | 0.330 | 0.099 | 0.489 | 0.833 | open at ss_hot |
| Calibrated code, sweep's lowest passing code, extracted | | 1, 0 | 1, 0 | 1, 0 | 1, 1 | open at ss_hot |
| Lowest passing code, transistor sweep, extracted | at most 12 at ss_cold | | 0 | | | met |
| Analog power after calibration (uW), extracted | at most 40 at tt | 34.71 | | | | met |
| Buffer loop phase margin, all 16 codes (deg), extracted | at least 45 | | 47.4 worst | | | met |
| Start-up span error (LSB), extracted | at most 0.5 | | 9.7e-7 worst | | | met |
| Comparator noise, estimate from .noise (mV rms), schematic | at most 0.5 | | | 0.301 worst | | met |
| Load-step overshoot (LSB), extracted | at most 0.25 | 2.54 | 2.53 | 2.44 | | open |
| Calibration cycles and flag, model | at most 256, 0 | 255, 0 | | | | met |
| DNL, 5 samples (LSB), model | at most 0.9 | 0.22 to 1.53 | 0.10 to 1.51 | 0.33 to 2.28 | | open |
| Missing codes, 5 samples, model | 0 | 0 to 2 | 0 to 4 | 0 to 6 | | open |
| SNDR, 5 samples (dB), model | at least 55 | | | 58.1 worst | | met |
| Model against transistors (LSB), model | at most 0.25 | 0.346 | 0.582 | 0.406 | | open |
| Logic bench failures | 0 | 1 (listed case) | | | | open |
| Reset test, unknown outputs | 0 | 0 | | | | met |
| Setup and hold slack (ns), routed | at least 0 | 4.41, 0.13 | | | | met |
| Detailed-route violations, routed | 0 | 0 | | | | met |

## 3. Use

The main commands are:

```
make sim        # whole converter on transistors at tt, prints its codes
make check      # tcltest suite, logic bench, signoff/pending, both signoff runs
make mismatch   # converter at tt and ss_cold with mismatch, outside CI
make crossings  # short benches at the crossing corners, outside CI
make plots      # datasheet curves from a finished signoff run (PLOT_RUN, PLOT_LABEL)
```

`make` builds every view from source: the xschem netlists of the leaf cells,
the cosimulated logic and the layout of refnet (Magic). The tools are
ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with its
stock flow scripts (`$FLOW_HOME`, default `/opt/orfs/flow`), Yosys, OpenSTA,
Tcl with tcllib, and the PDK under `$PDK_ROOT` (default `/opt/pdk`). The
plots need Python with matplotlib, which `make plots` installs into a
virtual environment under `build/`.

Sign-off is made by `signoff`, a tool that the project requires and does not
contain (`signoff help`). The last line of `signoff run` is the verdict, and
only `SIGNOFF PASS` is signed off. Every row, cell and fault that is not met
or not built yet is listed in `signoff/pending`, which `make check` prints.

## 4. Files

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | cdac (generated by `scripts/gen_cdac.tcl`), refnet, tsar_core |
| `layout/` | Magic script of refnet and its placement helpers |
| `rtl/` | sar_ctrl, its d_cosim wrapper and the real-number model tsar_model |
| `flow/` | OpenROAD flow configuration and SDC of sar_ctrl |
| `benches/` | ngspice decks, Tcl command benches and the model harnesses |
| `model/` | closed-form reference settling model and the refnet sizing script |
| `scripts/` | measurement code of the benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest files, the logic testbench, test cases and planted faults |
| `doc/` | datasheet, design review and design notes |
