# Measurement scripts

The `measure` package turns the ngspice output of the BITTLE testbenches into the figures that signoff compares with its limits. Every testbench writes its vectors with `wrdata` after `set wr_singlescale` and `set wr_vecnames`, so a file has one header line of vector names followed by rows of numbers. The post script of a testbench then calls one of the commands below from the repository root. Each command prints its figures on standard output as `name = value` lines, writes any diagnostics to standard error and exits with status 1 when an input is missing, garbled or implausible. No figure is printed in that case.

## Static noise margin

```
python3 -m measure.snm --file butterfly.dat [--file2 other.dat] --x1 V --y1 V --x2 V --y2 V --low 0 --high 1.8 [--name hold_snm_mv]
```

| Option | Meaning |
| --- | --- |
| `--file` | wrdata file with the sweep of inverter A |
| `--file2` | wrdata file with the sweep of inverter B (default: `--file`) |
| `--x1`, `--y1` | input and output vectors of inverter A |
| `--x2`, `--y2` | input and output vectors of inverter B |
| `--low`, `--high` | rails of the sweep in volts (with a raised virtual ground, `--low` is that ground) |
| `--name` | name of the printed figure (default `snm_mv`) |

The command prints one line, for example `hold_snm_mv = 123.4`, in millivolts with one decimal. Curve A is drawn as (x1, y1) and curve B mirrored as (y2, x2). Both are rotated by 45 degrees and the difference between them is evaluated at every breakpoint of either curve, which is the Seevinck method made exact for the piecewise-linear curves. The side of the largest square in each eye is the largest difference on that side of the metastable crossing divided by the square root of 2, and the smaller eye is reported. A monostable cell has no metastable crossing and reports 0.

A sweep is rejected when it has fewer than 20 points, when its input is not strictly monotonic, or when it stops more than 1 % of `high - low` short of either rail.

## Pattern check

```
python3 -m measure.pattern --data pattern.dat --schedule schedule.csv --vdd 1.8 [--vdda 1.8]
```

The data file must contain `time`, `v(clk)`, `v(q0)` to `v(q15)`, `i(vdd)` and `i(vdda)`. The schedule is a CSV file with the header `cycle,start_ns,end_ns,op,address,data,expected`. Its cycles must be in order without overlap and must include at least one read.

| Column | Content |
| --- | --- |
| `cycle` | cycle number, ascending |
| `start_ns` | nominal rising clock edge of the cycle |
| `end_ns` | start of the next cycle |
| `op` | `write`, `read` or `idle` |
| `address` | word address 0 to 15 (`-` for idle) |
| `data` | written word, 4 hex digits (`-` when unused) |
| `expected` | word a read must return, 4 hex digits (`-` for other cycles) |

The command prints exactly three lines.

| Line | Definition |
| --- | --- |
| `bit_errors = N` | bits of all reads that differ from `expected` or lie between 0.3 VDD and 0.7 VDD, sampled at `end_ns - 0.1 * (end_ns - start_ns)` |
| `access_ns = X.XXX` | worst delay from the rising 50 % clock crossing of a read to the first 50 % crossing of a Q bit that toggles on that read |
| `read_energy_pj = X.XXX` | worst energy of a read cycle, `-(VDD * integral of i(vdd) + VDDA * integral of i(vdda))` from `start_ns` to `end_ns` |

The clock edge of a read is the first rising crossing after `start_ns - 0.5`. A bit toggles when its sampled value differs from the one sampled at the previous read (at the clock edge for the first read). A bit that should toggle but does not cross between the clock edge and the sample time is counted on standard error and left out of `access_ns`. If its sampled value is wrong, `bit_errors` counts it. Failed reads are listed on standard error with their address, expected word and returned word.

Note that ngspice reports the current of a delivering source as negative. A read cycle whose energy comes out negative is therefore taken as a sign error and fails the run.

## Standby leakage

```
python3 -m measure.leakage --macro macro.dat [--reference reference.dat] --column 'i(vdda)' --from-ns T0 --to-ns T1 [--bits 256]
```

| Option | Meaning |
| --- | --- |
| `--macro` | wrdata file of the macro in standby |
| `--reference` | wrdata file of the same array with its tails held on |
| `--column` | supply current vector (default `i(vdda)`) |
| `--from-ns`, `--to-ns` | averaging window |
| `--bits` | number of bit cells (default 256) |

| Line | Definition |
| --- | --- |
| `leak_per_bit_na = X` | `macro_standby_na / bits` |
| `macro_standby_na = X` | time-weighted mean of `-column` over the window, in nA |
| `leak_reduction_pct = X` | `100 * (1 - macro / reference)`, printed only with `--reference` |

A mean current that flows into the supply by more than 1 pA is rejected as a sign error.
