# Charge pump and detector

The pump (`circuits/lynpll_cp.sp`) steers a sink and a source current between vctrl and a node
called idle, which a unity-gain replica buffer holds at vctrl. The detector's up pulse steers the
sink onto vctrl and its dn pulse steers the source onto it, so a lead of ref over fb lowers vctrl
and raises the frequency. The current is Icp = 10 uA + 5 uA x code (codes 0 to 15). The default
pump table uses codes 0 to 3. In preset the same buffer drives vctrl and vc1 to vbot, vmid or vtop.

## Static offset

In lock the net charge into the filter is zero, so any charge that the pump and detector put
into vctrl at zero phase error is cancelled by a phase error. That error is the static offset,
and it must stay well inside the lock window (60 to 133 ps), because the lock detector compares
the net up and dn pulse with that window. Its sources are:

| source | kind | how the design holds it |
|---|---|---|
| detector's up and dn pulse widths at zero phase error | time, the same at every code | detector devices at four times their first width |
| up and dn currents during the 190 to 310 ps overlap | time | floor and code legs long and matched |
| replica's offset times the switched nodes' capacitance | charge | floor legs cascoded, code legs behind drain switches, replica input pair 32 by 2 um and mirror 24 by 2 um |
| steering switches' threshold mismatch where they run as followers (NMOS at vtop, PMOS at vbot) | charge | small switched nodes |
| steering switches' gate charge | charge, systematic | PMOS pair at 2.2 um with a 0.6 um dummy on vctrl driven by dn |

The switched nodes nsum and psum move by the replica's offset each time a branch is switched,
so every femtofarad on them costs charge a cycle. An idle code leg's drain no longer hangs on
them: each code leg keeps its gate on the bias and reaches the switched node through a static
drain switch, and the always-on floor of two units reaches it through a cascode. Near the
window's ends the steering switch on the weak side runs as a source follower, and then its own
threshold mismatch, not the replica's, sets the node's step.

### Measurement

The cp_lock bench (`benches/cp_lock.py`) runs detector, pump, bias and filter as in lynpll_top,
with ref and fb from 200 Ohm sources with 80 ps edges and no driver devices, so that under
mismatch the bench adds no skew of its own. For each code and each of vbot, vmid and vtop it
reads the filter's drift over ten cycles from 127 ns, five of the filter's internal time
constants after the start, and converts it to charge through the capacitance that a copy of the
filter shows on 1 uA. One fb edge and then one ref edge come 3 ns late, and the charge of each of
those cycles less that of the cycle before, over 3 ns, gives the sink and source current of the
same run. A charge that raises vctrl is divided by the sink current, since up cancels it, and one
that lowers vctrl by the source current. The offset is positive when ref leads fb.

| bench | rows | runs |
|---|---|---|
| cp_lock | static_offset: nominal devices, every table code, vbot, vmid and vtop, at most 36 ps | one a corner |
| cp_lock_mismatch | static_offset_mismatch: the signed offset of largest magnitude over codes 0 and 3 at the three levels, mean plus and minus 3 sigma of 20 samples, within 36 ps | 20 fixed seeds at every corner |

`make offset` runs cp_lock_mismatch and the lock-window bench at the three corners, splits the
worst samples' offsets by their sources (`benches/offset_split.py`), and holds each corner's worst
offset at the detector of the lock-window bench for 24 cycles (`benches/offset_lock.py`). The
split runs a sample again with the mismatch of one group of devices at a time: the detector, the
current sources with the bias, the replica buffer, and the steering and drain switches. It does
so by giving every other device `mult=1e12`, which in the kit's models divides the threshold
mismatch alone, so every device keeps its draw and the sample stays the same tile.

### Results

All figures are from the schematic. The first pump's figures are from the run
`build/signoff/before_mc2` (the lock-point bench at commit 1f0f941's circuits, every table code,
20 samples a corner), the present pump's from `build/signoff/after_mc` (the same bench and seeds).

| corner | code | first pump: nominal, sigma, 3 sigma (ps) | present pump: nominal, sigma, 3 sigma (ps) |
|---|---|---|---|
| tt | 0 | -13.9 to -2.4, 61.8 to 71.0, -200 to +226 | +1.4 to +9.8, 8.5 to 13.7, -37.7 to +44.4 |
| tt | 3 | +1.0 to +15.5, 27.9 to 32.4, -75.8 to +129 | +8.1 to +10.5, 6.5 to 9.5, -18.2 to +38.8 |
| ss | 0 | -18.2 to +5.8, 67.9 to 82.0, -232 to +260 | +5.6 to +21.5, 10.1 to 17.7, -44.3 to +61.9 |
| ss | 3 | -3.5 to +16.7, 31.8 to 39.1, -93.8 to +155 | +2.9 to +10.0, 8.8 to 12.4, -31.0 to +43.1 |
| ff | 0 | -10.8 to -6.0, 51.9 to 62.3, -175 to +198 | -21.6 to +0.7, 6.8 to 9.3, -48.6 to +22.3 |
| ff | 3 | +8.0 to +16.7, 24.5 to 26.5, -58.7 to +109 | +8.0 to +13.2, 4.9 to 6.7, -10.6 to +29.3 |

Each range runs over vbot, vmid and vtop; the 3 sigma columns give the lowest and highest edge.
The charge's sigma at code 0 fell from 0.51 to 0.71 fC to 0.06 to 0.09 fC (a fit of charge
against current over the four codes at each level), and the part that scales with the current, a
time, from 10 to 23 ps to 4 to 9 ps. The tile's worst offset at 3 sigma reads -34.7 to +54.3 ps
at tt, -22.3 to +67.4 ps at ss and -77.4 to +53.6 ps at ff, against -235 to +318 ps before. The
row is not met, and stands in the open items with these figures. In the clean-clone CI run of
6df723e, whose preset buffer has the larger level pairs of the next section (off in lock, but
their drains load the buffer's first stage), the row reads -36.7 to +54.0 ps at tt, -21.4 to
+67.7 ps at ss and -77.4 to +53.5 ps at ff, and each code and level's sigma moves by at most 0.36 ps.

The split of the worst samples (`build/offset_split_after`, code 0, in ps) shows what is left.

| corner, sample, level | total | detector | currents | replica | switches |
|---|---|---|---|---|---|
| tt 7, vtop | +28.9 | +0.2 | +5.8 | +7.4 | +16.6 |
| ss 7, vtop | +39.0 | +1.8 | +6.4 | +8.7 | +23.3 |
| ss 14, vbot | +21.8 | +10.2 | +5.3 | +3.1 | +4.9 |
| ff 4, vtop | -15.6 | -3.4 | +1.7 | -11.4 | -1.7 |

On the first pump the replica gave 60 to 95% of each worst sample's offset (+92 to +191 ps at
code 0, `build/offset_split_before`), with 16 to 19 mV between idle and vctrl. What remains is
the NMOS steering pair at vtop, which runs as a follower there, the replica's 3.5 to 5 mV on 12
to 26 fF, and the detector's 3 to 10 ps.

### Lock flag

Held for 24 cycles at the lock-window bench's detector, with every device nominal, the worst
sample's offset at each corner gives the lock flag as follows (16 in-window cycles in a row raise
it).

| corner | code 0, first pump | code 0, present pump | code 3, first pump | code 3, present pump |
|---|---|---|---|---|
| tt | +173.6 ps, never in window | +30.4 ps, rises | +83.2 ps, rises | +28.4 ps, rises |
| ss | +203.4 ps, never in window | +44.7 ps, rises | +96.9 ps, rises | +29.8 ps, rises |
| ff | +151.8 ps, never in window | -36.2 ps, rises | +77.7 ps, never in window | +22.0 ps, rises |

The first pump's figures are from `build/offset_lock_before` (the lock-window bench at commit
1f0f941's detector), the present pump's from `build/offset_lock_after`.

## Matching

The cp bench holds up or dn of a pump on and sweeps vctrl in a dc analysis from vbot - 0.1 V to
vtop + 0.1 V of that pump's own bias at 13 points, at codes 0 to 3 and 15. Rows cp_mismatch
(2|Iup - Idn|/(Iup + Idn)) and cp_window_var (each current against its value at vmid) hold both
within 10% at every corner. On nominal devices (run `build/signoff/fin_cp`, schematic, the
present pump), worst over the sweep, in %:

| code | Icp at vmid, tt (uA, up / dn) | mismatch tt, ss, ff | window variation tt, ss, ff |
|---|---|---|---|
| 0 | 9.74 / 9.82 | 0.91, 0.95, 1.36 | 0.22, 0.44, 0.16 |
| 1 | 14.74 / 14.74 | 0.53, 0.97, 0.54 | 0.45, 0.83, 0.43 |
| 2 | 19.72 / 19.66 | 0.78, 1.04, 0.78 | 0.61, 1.04, 0.57 |
| 3 | 24.71 / 24.58 | 1.12, 1.17, 1.25 | 0.73, 1.19, 0.69 |
| 15 | 84.20 / 83.33 | 2.25, 5.13, 2.19 | 1.02, 4.11, 0.89 |

The same bench over 20 mismatch samples at tt and at ss (run `build/signoff/cp_mc_pre2`, a
step of the preset's redesign whose code legs and steering are the present ones; no row holds
these) gave at codes 0 to 3 a worst mismatch of 3.4% at tt and 4.1% at ss and a worst window
variation of 1.0% and 2.9%. At code 15, which the default table does not use, one sample of
the 20 at ss read 12.4% mismatch and 10.6% variation at the window's ends, where the 85 uA
legs run short of headroom; the other 19 stay within 8.2%.

## Preset

In preset the replica buffer's level pair for psel drives idle, and through the preset switches
vctrl and vc1, to vbot, vmid or vtop. Calibration counts every band at the preset's ends, so the
preset's error at each end is an error of the band's reach (0.3 to 0.7 MHz a mV). Row
preset_settle holds the settling on nominal devices at every corner, and rows
preset_error_mismatch and preset_settle_mismatch hold the error at 3 sigma and the settling in
each of 20 samples at tt and ss (the presets alone, at the table's highest code).

The first buffer's level pairs were 8 by 0.5 um; over 20 samples at tt (run
`build/signoff/cp_mc_tt`) 14 samples failed to come within 10 mV, with the worst of the three
levels at -24.6 to +30.8 mV at 3 sigma. The pairs are now 96 by 0.5 um in 12 fingers. A longer
pair of the same area matches no better, and its larger channel charge, which the level gives
up when the pair's tail switch selects it, kicked vbot by 0.34 V at 32 by 2 um (`doc/failures.md`).
Over 20 samples (run `build/signoff/fin_pre`, schematic):

| corner | bias levels' worst error, range of samples | 3 sigma | settling, range of samples | 0.4, 0.8, 1.2 V, range of samples |
|---|---|---|---|---|
| tt | -3.1 to +5.9 mV | -7.8 to +9.8 mV | 58.8 to 79.8 ns | -3.9 to +9.2 mV |
| ss | -2.7 to +6.3 mV | -5.0 to +9.95 mV | 72.6 to 89.5 ns | -3.7 to +9.5 mV |

At the cold end, tt at -40 C (`signoff sim signoff/lynpll.toml cp_preset_mismatch --at temp=-40
--samples 20`, run `build/signoff/pre_cold`, schematic, outside CI), the error reads -8.2 to
+9.7 mV at 3 sigma and the settling 50.1 to 65.9 ns.

Each level's sigma is 2 to 3 mV from the level pairs and 1 to 2 mV from every other device, and a
systematic +1 to +3.4 mV stays with every device nominal, largest at the window's bottom.
