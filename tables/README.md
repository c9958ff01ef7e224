# Sizing tables

## 1. Contents

The tables hold small-signal figures of the kit's lv MOS transistors and of npn13G2 at the three sign-off corners, for sizing by hand. Every figure comes from an ngspice run on the kit models at the corner's process, supply and temperature. Block netlists cite a table beside the size it sets, for example `* gm/ID 12, 12 uA/um (mos_lv_tt.csv)`.

The six files are listed below.

| File | Devices | Corner |
|---|---|---|
| mos_lv_tt.csv, mos_lv_slow.csv, mos_lv_fast.csv | sg13_lv_nmos, sg13_lv_pmos | tt, slow, fast |
| npn13g2_tt.csv, npn13g2_slow.csv, npn13g2_fast.csv | npn13G2 | tt, slow, fast |

The first line of each file is a comment that names the generator and the corner. The corner definitions are the locked ones of the sign-off limits.

## 2. Bias conditions

### 2.1 lv MOS

Each transistor is 5 um wide in two fingers of 2.5 um, at L = 0.13 um and L = 0.26 um, with the bulk tied to the source. VDS is held at vdd/2 of the corner (0.60 V at tt, 0.57 V at slow, 0.63 V at fast) while VGS is swept from 0 to vdd in 5 mV steps. The PMOS is biased with its source at vdd, and its figures are given as magnitudes.

gm, gds and the gate capacitances are taken from the PSP operating point. fT is gm / (2π Cgg), where Cgg is the model's intrinsic cgg plus the gate-source and gate-drain overlap capacitances. The kit's `cgg` output leaves the overlaps out, and on its own would give an fT three to four times too high. The sum used here agrees with the model's own unity-gain frequency and with an AC run of the current gain.

The sweep is resampled onto gm/ID from 4 to 24 V⁻¹ in steps of 1, by linear interpolation along the branch where gm/ID falls as VGS rises. Grid points that the sweep does not reach are left out. At the slow corner (125 C) the top of the grid is missing, because gm/ID there peaks below 24 V⁻¹ (the NMOS rows end at 23 and the PMOS rows at 21 or 22).

### 2.2 npn13G2

The transistor is biased at VCE = 0.9 V with the emitter and substrate at ground, for Nx = 1, 2 and 4. The collector current runs from 0.05 to 5 mA per unit of Nx at 20 points a decade, so Nx = 4 spans 0.2 to 20 mA. The range goes past 3 mA per unit because fT peaks near 2.5 mA per unit at tt and fast. The base voltage for each current is found from a DC sweep, and the tabulated current is that of the operating point itself.

fT is taken from the short-circuit current gain h21 with the base driven and the collector AC-grounded. It is f·|h21| at the frequency where |h21| falls closest to 20 dB a decade, with |h21| above 2. The model's self-heating is left on, which steepens the fall of fT beyond the peak. The delay figure is 1/(2π fT). It lumps the base transit time and the junction charging at that current.

## 3. Columns

The MOS tables have these columns.

| Column | Unit | Meaning |
|---|---|---|
| device | | sg13_lv_nmos or sg13_lv_pmos |
| l_um | um | drawn gate length |
| gm_id_per_v | 1/V | gm/ID, the grid value |
| vgs_v | V | gate-source voltage (magnitude for PMOS) |
| id_w_ua_per_um | uA/um | drain current per um of total width |
| ft_ghz | GHz | gm / (2π Cgg) |
| gm_gds | | intrinsic gain gm/gds at VDS = vdd/2 |

The npn13G2 tables have these columns.

| Column | Unit | Meaning |
|---|---|---|
| nx | | emitter count Nx (emitter length fixed by the model) |
| ic_ma | mA | collector current |
| vbe_v | V | base-emitter voltage |
| ft_ghz | GHz | transit frequency from h21 |
| delay_ps | ps | 1/(2π fT) |
| peak_ft | | 1 on the row of highest fT for that Nx, 0 elsewhere |

The peak row is only as fine as the current grid, which steps by 12%. The fT curve is flat to within 1% over the neighbouring rows.

## 4. Key figures

The figures below are read from the tables and are the ones the block designs cite most.

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| lv NMOS L=0.13, fT at gm/ID 10 | 24.9 | 18.5 | 28.6 | GHz |
| lv NMOS L=0.13, ID/W at gm/ID 10 | 22.0 | 15.3 | 27.0 | uA/um |
| lv NMOS L=0.13, fT at gm/ID 15 | 10.7 | 8.1 | 12.4 | GHz |
| lv NMOS L=0.13, ID/W at gm/ID 15 | 5.7 | 4.0 | 7.2 | uA/um |
| lv NMOS L=0.13, gm/ID where fT falls to 20 GHz | 11.2 | 9.6 | 12.0 | 1/V |
| lv NMOS L=0.26, fT at gm/ID 10 | 10.9 | 6.6 | 14.7 | GHz |
| lv PMOS L=0.13, fT at gm/ID 10 | 12.9 | 9.6 | 16.1 | GHz |
| lv PMOS L=0.13, ID/W at gm/ID 10 | 10.3 | 7.2 | 13.7 | uA/um |
| npn13G2 Nx=1, peak fT | 343 | 237 | 483 | GHz |
| npn13G2 Nx=1, IC at peak fT | 2.5 | 2.0 | 2.5 | mA |
| npn13G2 Nx=1, VBE at peak fT | 0.944 | 0.875 | 0.964 | V |
| npn13G2 Nx=1, fT at 0.4 mA | 220 | 152 | 317 | GHz |
| npn13G2 Nx=1, fT at 0.8 mA | 284 | 198 | 403 | GHz |

The peak-fT current scales with Nx (5.0 mA for Nx = 2 and 10 mA for Nx = 4 at tt), and the peak fT itself does not change with Nx.

## 5. Regeneration

The tables are regenerated with `make tables`, which runs `python3 bench/tables.py` from the project root. The generator reads the corners from the locked limits, writes its decks, logs and raw ngspice output into `build/tables/<corner>/`, and rewrites all six files in about 10 s on one core. It stops with a message and a non-zero exit if ngspice reports an error or if any value cannot be parsed, and then leaves the failing corner's files as they were.

The files are generated and must not be edited by hand. They are committed together with the generator, so that a change to one lands with the other. The unit tests check the generator's parsing and resampling and read the committed files back, without running ngspice.
