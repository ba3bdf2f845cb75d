# Corner crossings

The sign-off corners pair slow devices with heat and fast devices with cold. The crossings below pair them the other way, and were run once outside CI with `signoff sim signoff/pll.toml BENCH --corner C --at temp=T [--at vdd=V]`, which keeps the corner's process and passives and changes only temperature and supply. Figures are from the schematic netlists.

| Bench | Crossing | Command options | Figures | Rows |
|---|---|---|---|---|
| `regulator` | ss, 1.71 V, -40 °C | `--corner ss` (the row's own -40 °C point) | vreg 1.397 V, start-up 1.38 us, rejection 25.8 dB | met |
| `regulator` | ff, 1.71 V, 125 °C | `--corner ff --at temp=125 --at vdd=1.71` | vreg 1.393 V, start-up 0.88 us, rejection 17.8 dB | met |
| `level_shifter` | ss, 1.71 V, -40 °C | `--corner ss --at temp=-40` | duty 49.6 %, no runt pulse | met |
| `level_shifter` | ff, 1.71 V, 125 °C | `--corner ff --at temp=125 --at vdd=1.71` | duty 49.6 %, no runt pulse | met |
| `dco` | ss, 1.71 V, -40 °C | `--corner ss --at temp=-40` | `f_min_mhz` 136.7, `f_max_mhz` 680.7, `overlap_pct` -84, no range reaches 640 MHz with 3 % to spare, so no drift figure | `band_overlap` missed, `dco_drift` not measured |
| `divider` | ss, 1.71 V, -40 °C | `--corner ss --at temp=-40` | 6 count errors at 1000 MHz, none at 250 and 640 MHz, no prescaler glitch | `divider_counts` missed |

The rail rejection at ff, 1.71 V and 125 °C is 17.8 dB, because the pass device is in triode with 2.2 mA at 0.3 V of headroom. No row holds it, and the `supply` bench was not run at that crossing.

At ss and -40 °C the DCO's fine range collapses as the range setting rises, to 1 % at range 3 (673.7 to 680.7 MHz at band 0), so adjacent bands no longer overlap. The PMOS reference at 3.4 times `iref` needs about 1 V of gate drive there, and the fine DAC cells (L = 5 um) on the same gate then lack the drain headroom above `nbias` to stay in saturation. The post script gave no figures because the drift search found no code, and the range figures above were computed from the run's table with the same script's functions. This is also the cause of the +6.9 % drift at ss, whose stored code sits in range 3. It is not mended. A lower `nbias`, or a DAC whose cells do not share the reference's gate drive, is needed. The run took 6.6 minutes of CPU.

At ss and -40 °C the divider miscounts at 1000 MHz and counts correctly up to 640 MHz (`f_max_ok_mhz`). The DCO there reaches about 750 MHz at band 0, fine 63 of range 3, so the divider would miscount only above the calibrated range, but the row asks for 250 to 1000 MHz. The cause has not been analysed and the divider is unchanged. The run took 11.2 minutes of CPU. The divider at ff, 1.71 V and 125 °C was not run.

The tt corner with passives high and then low was not run, because `signoff sim` sets only temperature, supply and parameters, and no script that sets the passives was written.
