# Corner crossings

The sign-off corners pair slow devices with heat and fast devices with cold, and typical devices with typical passives. The crossings below pair them the other way (ss at -40 °C, ff at 125 °C with 1.71 V) and hold typical devices with the passives at either end. Each block's shortest bench was run once at each crossing, outside CI, on the schematic netlists.

The process crossings keep the corner's process and passives (high at ss, low at ff) and move only temperature and supply:

```
signoff sim signoff/pll.toml BENCH --corner ss --at temp=-40 --out build/signoff/NAME
signoff sim signoff/pll.toml BENCH --corner ff --at temp=125 --at vdd=1.71 --out build/signoff/NAME
```

The ss corner's own supply is 1.71 V. The `regulator` and `reference_filter` benches run at -40 and 125 °C at every corner, so their ss rows are the crossing.

`signoff sim` takes temperature, supply and parameters on the command line, but not the passives. The passive corners therefore come from a scratch configuration, kept outside the tree, that includes signoff/pll.toml and adds two corners:

```
include = "signoff/pll.toml"

[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "tt_low"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
```

Each bench was then run with `signoff sim CONFIG BENCH --corner tt_high` (and `tt_low`). The run decks load the kit's res_high__cap_high and res_low__cap_low files. The `bbpd` bench ran with `--samples 2 -j 1`, because `signoff sim` takes no single sample, and both samples are given.

## Results

The DCO, band change, supply, regulator and reference filter rows at the process crossings and the DCO rows at the passive corners were run on commits 5d9c676 and db87bb3, whose analog netlists are the same. The other rows are from earlier rounds with the same commands, on blocks that these commits left unchanged, except the regulator and reference filter at the passive corners, which predate the DCO's PTAT share. The drift at a crossing is taken from -40 to 125 °C at the codes that the logic stores at the crossing's own temperature.

| Bench | Crossing | Figures | Rows |
|---|---|---|---|
| `dco` | ss, 1.71 V, -40 °C | `f_min_mhz` 145.3, `f_max_mhz` 687.7, `overlap_pct` 62.0, drift +2.87 % (N = 12) | met |
| `dco` | ff, 1.71 V, 125 °C | `f_min_mhz` 260.6, `f_max_mhz` 1025.4, `overlap_pct` 152.2, drift -6.25 % (N = 13) | `dco_drift` missed |
| `dco` | tt, passives high | `f_min_mhz` 171.1, `f_max_mhz` 831.4, `overlap_pct` 73.4, drift -2.35 % (N = 14) | met |
| `dco` | tt, passives low | `f_min_mhz` 239.1, `f_max_mhz` 907.3, `overlap_pct` 150.0, drift -2.85 % (N = 15) | met |
| `band_change` | ss, 1.71 V, -40 °C | no runt pulse, shortest pulse 45.55 %, range 3 | met |
| `band_change` | ff, 1.71 V, 125 °C | no runt pulse, shortest pulse 49.19 %, range 2 | met |
| `supply` | ss, 1.71 V, -40 °C | `period_shift_pct` 0.339 (640 MHz 0.327, 320 MHz 0.339) | met |
| `supply` | ff, 1.71 V, 125 °C | `period_shift_pct` 0.349 (640 MHz 0.349, 320 MHz 0.306) | met |
| `regulator` | ss, 1.71 V, -40 °C | `vreg_v` 1.406, `startup_us` 1.46, rejection 20.7 dB | met |
| `regulator` | ff, 1.71 V, 125 °C | `vreg_v` 1.379, `startup_us` 1.17, rejection 15.8 dB | met |
| `regulator` | tt, passives high, -40 and 125 °C | `vreg_v` 1.418 and 1.393, `startup_us` 1.28 and 1.14, rejection 28.6 and 30.9 dB | met |
| `regulator` | tt, passives low, -40 and 125 °C | `vreg_v` 1.424 and 1.391, `startup_us` 1.13 and 1.04, rejection 24.6 and 26.3 dB | met |
| `reference_filter` | ss, 1.71 V, -40 °C | `release_us` 16.61, `error_pct` 0.0023 | met |
| `reference_filter` | ff, 1.71 V, 125 °C | `release_us` 7.81, `error_pct` 0.0066 | met |
| `reference_filter` | tt, passives high, -40 and 125 °C | `release_us` 13.43 and 10.33, `error_pct` 0.0010 and 0.0053 | met |
| `reference_filter` | tt, passives low, -40 and 125 °C | `release_us` 10.70 and 7.98, `error_pct` 0.0044 and 0.0446 | met |
| `level_shifter` | ss, 1.71 V, -40 °C and ff, 1.71 V, 125 °C | `duty_pct` 49.6, no runt pulse | met |
| `level_shifter` | tt, passives high and low | `duty_pct` 49.87, `duty_320_pct` 49.94, no runt pulse, shortest pulse 53.7 % | met |
| `divider` | ss, 1.71 V, -40 °C | `count_errors` 0, `f_max_ok_mhz` 1000, `efm_glitches` 0, `release_clk_edges` 17, `power_mw` 0.406 | met |
| `divider` | ff, 1.71 V, 125 °C | `count_errors` 0, `f_max_ok_mhz` 1000, `efm_glitches` 0, `release_clk_edges` 17, `power_mw` 0.492 | met |
| `divider` | tt, passives high and low | `count_errors` 0, `f_max_ok_mhz` 1000, `efm_glitches` 0, `release_clk_edges` 17, `power_mw` 0.484 | met |
| `bbpd` | ss, 1.71 V, -40 °C, samples 1 and 2 | `offset_ps` -11.45 and -10.85, `resolve_ok` 0, `power_uw` 30.8 | block budget missed (offset and resolution) |
| `bbpd` | ff, 1.71 V, 125 °C, samples 1 and 2 | `offset_ps` 5.19 and 5.10, `resolve_ok` 0, `power_uw` 39.0 | block budget missed (resolution) |
| `bbpd` | tt, passives high and low, samples 1 and 2 | `offset_ps` 2.62 and 2.55, `resolve_ok` 1, `power_uw` 35.3 | met |

The band change bench was not run at the passive corners on the present DCO. The `bbpd_offset` row is judged at tt only, with 20 mismatch samples, and `resolve_ok` is not a row. They are given against the block's own budget (offset ±10 ps, a 1 ps difference resolved within 12 ns).

The level shifter, the divider and the phase detector contain no kit resistor or capacitor, so the passive corners leave them where tt puts them. With low passives the reference filter's error at 125 °C is 0.0446 % at tt against the 0.05 % of its row, eight times the tt figure with high passives. It was not traced further, and the row has little margin there. The rail rejection at ff, 1.71 V and 125 °C is 15.8 dB, with 2.2 mA through the pass device at 0.33 V of headroom. No row holds it, and the supply figure there meets its row.

## Divider at 1 GHz, slow and cold

At ss, 1.71 V and -40 °C the divider with both release flops on the rising edge miscounted at 1000 MHz (6 errors) and counted correctly up to 640 MHz. The release of `rstb` reached the flops late in the high phase of the clock, and a flop released there loads the state it sampled at that edge only when the release arrives. In the N = 8 segment `a0` rose 647 ps after the edge, and the `mod1` that it clocks changed 49 ps before the next edge, too late for cell 0. In the N = 11 segment the set of `b0`, one gate behind the release, let go 50 ps before the clock fell, and `b0` settled 240 ps after the next edge. These times are from a scratch copy of the bench's deck at 1000 MHz only, with the inner nodes written out.

The second release flop now acts on the falling edge, so the chain leaves reset while the clock is low and every flop changes on a clock edge. The divider bench then gives no count error at tt, ss and ff and at both process crossings, with 17 edges to the first `div` at every corner and 0.484, 0.450 and 0.534 mW at tt, ss and ff. The loop bench still locked at tt, ss and ff with it (`signoff sim signoff/pll.toml loop --corner X`).

## Phase detector hangs near balance

At ss, 1.71 V, -40 °C and at ff, 1.71 V, 125 °C the detector does not resolve a 1 ps difference the right way. In a scratch deck made from the bench's own deck (sample 1, one continuous 14 ns run from the settled `ref` low phase, `div` 1 ps later than the balance found by the bench), the StrongARM outputs stop part way. At ff and 125 °C `lead_b` stays near 1.5 V and `lag_b` near 0.74 V from 0.6 to 2 ns, and the decision then goes to lead by 3 ns. At ss and -40 °C the outputs sit at 0.97 and 0.75 V at 1.5 ns, the SR latch follows the lag side at 2 ns, and the StrongARM goes to lead by 3 ns and takes the latch with it by 5 ns.

`div` is compared with its own complement, so `div` rising turns one input device fully off during the evaluation. The side that was discharging faster then has no path to `tail`, and its cross-coupled NMOS cannot pull it down. The other side is held up by its PMOS, whose gate sits at the stalled node. The latch stays in this state until leakage or the fall of `div` ends it, so the decision for a `div` edge near the sampling instant can depend on the `div` pulse width and can reverse after the SR latch has taken it. In the same runs with `div` 2 to 10 ps later than the balance, the StrongARM settled only at 3.6 ns, after `div` fell, although the SR latch held the right answer from 1 ns. At tt (20 samples), at ss with 125 °C and at ff with -40 °C, the bench's 1 ps cases resolved (`resolve_ok` 1 in the phase detector note).

The bench finds its balance from the SR latch 1.5 ns after the edge. The settled decision flips about 1 ps later, between -21.1 and -20.1 ps of `div` delay at ss and -40 °C (bench balance -22.1 ps) and between -0.5 and +0.5 ps at ff and 125 °C (bench balance -1.5 ps), so the settled offsets are about -9.9 and +6.7 ps. The offset at ss and -40 °C therefore sits at the ±10 ps limit on either reading.

The block is not mended. A trial in the scratch deck added two NMOS devices (W = 0.5 um) from `x1` and `x2` to ground, switched by `ck` through two inverters, so that both sides keep a discharge path once the input pair has swapped. Every decision then settled 0.57 to 0.77 ns after the edge at both crossings, but the balance moved by about 8 to 19 ps at ff and 125 °C and by 1 to 8 ps at ss and -40 °C, because the devices switch on during the integration. A later switch-on and a new centring of the split delay (xdb3) are needed, and the detector must then be held again to the 20-sample `bbpd_offset` row at tt and to the loop bench at every corner.
