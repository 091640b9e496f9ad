"""Sizing report: every device with its role, size, operating point and noise share."""

from __future__ import annotations

from himsi import conveyor
from himsi.circuit import CAP, RES
from himsi.passives import R_GRID


def filter_report(filt, case):
    """The filter's passives from equation (5), as drawn, with f0, Q and their sensitivities."""
    f = case.filter
    found = filt["found_ohm"]
    ratio = f", R1/R2 {f['r1_r2']:g}" if "r1_r2" in f else ""
    out = ["Filter passives from equation (5)",
           f"  R1 {found['R1']:.1f} Ohm and R2 {found['R2']:.1f} Ohm for f0 "
           f"{f['f0_hz']/1e3:g} kHz with C1 {f['c1_pf']:g} pF and C2 {f['c2_pf']:g} pF{ratio}",
           f"  R3 {found['R3']:.1f} Ohm for Q {f['q']:g}; each on the {R_GRID:g} Ohm grid:",
           f"  {'part':<5} {'value':>13} {'drawn':>13}  geometry"]
    for name, part in filt["parts"].items():
        if name.startswith("R"):
            out.append(f"  {name:<5} {part['entry']:>9.0f} Ohm {part['drawn']:>9.1f} Ohm  "
                       f"res_xhigh_po w {part['w']} um, l {part['l']} um")
        else:
            out.append(f"  {name:<5} {part['entry']*1e12:>10.3f} pF {part['drawn']*1e12:>10.3f} pF  "
                       f"{part['units']} MiM units of {part['side']} um square")
    out.append(f"  from the drawn values: f0 {filt['f0_hz']/1e3:.2f} kHz, Q {filt['q']:.4f}")
    sens = filt["sensitivities"]
    for figure, label in (("w0", "w0"), ("q", "Q")):
        out.append(f"  sensitivity of {label}: " + ", ".join(
            f"{name} {sens[(figure, name)]:+.2f}" for name in ("R1", "R2", "R3", "C1", "C2")))
    return "\n".join(out) + "\n"


def trim_report(trim):
    """The trim's banks, switches and predicted codes, with the reason for each choice."""
    bank = trim["banks"]["C1"]
    unit = bank["unit_f"]
    low, high = bank["scale"]
    sw = trim["switch"]
    out = ["f0 trim",
           f"  C1 bank: {bank['fixed']} fixed MiM units of {bank['side']} um square "
           f"({bank['fixed']*unit*1e12:.2f} pF) and {bank['bits']} binary parts of "
           + ", ".join(str(units) for units in bank["parts"]) + " units; C2's bank is C1's doubled",
           f"  node capacitance counted: C1 {bank['parasitic']['C1']*1e15:.0f} fF, "
           f"C2 {bank['parasitic']['C2']*1e15:.0f} fF; C scale {low:.3f} to {high:.3f} of "
           f"nominal, least step {bank['step_least']:.2%}",
           f"  switches: NMOS L {trim['switches']['C1_0']['l']} um in deep n-well, body on GND, "
           f"sized at {sw['corner']} where one finger is {sw['ron_finger']:.0f} Ohm with "
           f"{sw['overdrive']*1e3:.0f} mV of VGS - VTH"]
    for name, switch in trim["switches"].items():
        out.append(f"    {name:<6} {switch['nf']} finger(s) for {switch['part_f']*1e12:6.2f} pF at "
                   f"cap high: zero at {switch['zero_hz']/1e6:.1f} MHz")
    out.append(f"  code that puts the low-pass f0 nearest {trim['target_hz']/1e3:g} kHz, "
               "searched at 27 C:")
    for corner, found in trim["codes"].items():
        warning = (f"  THE TRIM RUNS OUT: code {found['code']} is an end of 0 to {trim['top']}"
                   if found["runs_out"] else "")
        out.append(f"    {corner:<10} code {found['code']:>2}: {found['f0_hz']/1e3:.2f} kHz{warning}")
    return "\n".join(out) + "\n"


def biquad_report(predicted, top=5):
    """Supply current and output noise of the biquad at each corner, with the noisiest devices."""
    out = ["biquad predictions at the searched code (bias pins fed from VDD; noise of OUT, "
           "1 kHz to 1 MHz, the filter's resistors included)"]
    for corner, found in predicted.items():
        loudest = sorted(found["noise_share"].items(), key=lambda item: -item[1])[:top]
        out.append(f"  {corner:<10} supply {found['supply_ua']:6.1f} uA, IN2 "
                   f"{found['in2_10k_ohm']:5.1f} Ohm at 10 kHz, noise "
                   f"{found['noise_na']:5.2f} nA rms; most from "
                   + ", ".join(f"{name} {share:.0%}" for name, share in loudest))
    return "\n".join(out) + "\n"


def device_table(devices, model, share):
    lines = [f"{'device':<9} {'role':<19} {'L um':>5} {'nf':>3} {'W um':>6} {'ID uA':>7} "
             f"{'gm/ID':>6} {'VDS-VDSAT mV':>13} {'noise %':>8}"]
    for dev in devices:
        if dev.is_fet:
            op = model.ops[dev.name]
            gm_id = op.values["gm"] / op.values["id"]
            lines.append(f"{dev.name:<9} {dev.role:<19} {dev.l:>5.2f} {dev.nf:>3d} "
                         f"{dev.width:>6.1f} {op.current*1e6:>7.2f} {gm_id:>6.1f} "
                         f"{op.margin*1e3:>13.0f} {share.get(dev.name, 0)*100:>8.1f}")
        elif dev.model == RES:
            lines.append(f"{dev.name:<9} {dev.role:<19} {dev.l:>5.2f} {'':>3} {dev.w:>6.2f} "
                         f"{'':>7} {'':>6} {'':>13} {share.get(dev.name, 0)*100:>8.1f}")
        elif dev.model == CAP:
            lines.append(f"{dev.name:<9} {dev.role:<19} {dev.l:>5.2f} {'':>3} {dev.w:>6.2f}")
    return "\n".join(lines)


def sizing_report(case, sizer, devices, filt=None):
    model = conveyor.Model(sizer.tech, devices, case, case.corner("tt"))
    model.solve()
    tt = sizer.predictions[0]
    out = ([filter_report(filt, case)] if filt else []) + ["Conveyor fdccii, sized by himsi size"]
    name, ohm = case.swing_resistor
    out += [f"  sized for the THD condition's {case.thd['peak_ua']:g} uA peak across {name} "
            f"({ohm:g} Ohm), the largest of R1 to R3, which swings X and Z by "
            f"{case.swing(case.corner('tt')):.3f} V at tt", ""]
    # the search lines are kept in order; every other role shows its final choice
    search = ("miller", "cascodes", "bias", "headroom", "parasitics", "crossings")
    final = {}
    for choice in sizer.log:
        if choice.role not in search:
            final[choice.role] = choice.text
    out.append("Choices")
    shown = set()
    for choice in sizer.log:
        if choice.role in search or choice.role in shown:
            continue
        shown.add(choice.role)
        out.append(f"  {choice.role:<14} {final[choice.role]}")
    out += ["", "Search"]
    for choice in sizer.log:
        if choice.role in search:
            out.append(f"  {choice.role:<14} {choice.text}")
    out += ["", "Devices at tt, balanced", device_table(devices, model, tt.noise_share), ""]
    out.append("Predictions of the tool's own model (balanced, X loaded as in the conveyor bench;")
    out.append("'bare' is the peaking with X unloaded but for 20 fF)")
    out.append(f"{'corner':<12} {'Zx 10k Ohm':>11} {'Zx 250k Ohm':>12} {'peak dB':>8} "
               f"{'bare dB':>8} {'Z err %':>8} {'noise nA':>9} {'IDD uA':>7}")
    for p in sizer.predictions:
        out.append(f"{p.corner:<12} {p.zx_10k:>11.1f} {p.zx_250k:>12.1f} {p.peak_db:>8.2f} "
                   f"{p.peak_unloaded_db:>8.2f} {p.z_err_pct:>8.2f} {p.noise_na:>9.2f} "
                   f"{p.idd_ua:>7.1f}")
    for name, p, worst, missed, listed in getattr(sizer, "crossings", []):
        mark = " (crossing, listed out of reach)" if missed and listed else " (crossing)"
        out.append(f"{p.corner:<12} {p.zx_10k:>11.1f} {p.zx_250k:>12.1f} {p.peak_db:>8.2f} "
                   f"{p.peak_unloaded_db:>8.2f} {p.z_err_pct:>8.2f} {'':>9} "
                   f"{p.idd_ua:>7.1f}{mark}")
    c = case.conveyor
    out.append(f"{'target':<12} {c['zx_10k_ohm']:>11.1f} {c['zx_250k_ohm']:>12.1f} "
               f"{c['peak_db']:>8.2f} {c.get('peak_unloaded_db', float('nan')):>8.2f} "
               f"{c['z_err_pct']:>8.2f} "
               f"{c['noise_na']:>9.2f} {c['supply_ua']:>7.1f}")
    out.append("")
    out.append("Z pin DC offsets at tt, balanced (uA into the pin): " + ", ".join(
        f"{pin} {value*1e6:+.2f}" for pin, value in sorted(model.offsets.items())))
    others = sorted(((v, k) for k, v in tt.noise_share.items() if v > 0.02), reverse=True)
    out.append("")
    out.append("Largest noise shares at tt: " + ", ".join(f"{k} {v*100:.0f} %" for v, k in others))
    return "\n".join(out) + "\n"
