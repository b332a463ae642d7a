"""model: the Python model from block runs at this corner, trimmed, then the whole filter on transistors
swept over vctl at the trimmed code; prints the worst cutoff disagreement."""

import sys

import numpy as np

from kurbiq import fixture, model, trim
from kurbiq.measure import MeasureError, worst
from kurbiq.ngspice import Session, SimulationError, signoff_environment

BLOCKS = fixture.ROOT / "benches" / "model"
SWEEP = np.round(np.arange(0.10, 0.5001, 0.05), 3)


def block_deck(name, header, netlist):
    return f"* kurbiq model, {name} block\n.include {header}\n.include {netlist}\n.include {BLOCKS / name}.sp\n.end\n"


def main():
    header, netlist, folder = signoff_environment()
    for name in ("branch", "drive", "capbank", "ota"):
        (folder / name).mkdir(exist_ok=True)
    figures = {}
    try:
        # both OTAs open loop with their loads, their output common mode and their input noise
        session = Session(block_deck("ota", header, netlist), folder / "ota")
        try:
            session.command("op")
            figures["op_iterations"] = session.iterations()
            outputs = session.values("v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)")
            common_mode = sum(outputs) / len(outputs)
            session.command("ac dec 40 1k 1g")
            data = session.table("ota", "v(o1p,o1n)", "v(o2p,o2n)", "i(vi1p)", "i(vi2p)")
            freq = data[:, 0]
            a1, a2, i1, i2 = (data[:, k] + 1j * data[:, k + 1] for k in (1, 4, 7, 10))
            # a source's current runs into its positive node, so the input draws the negative of it
            i1, i2 = -i1, -i2
            noises = []
            for vector, source in (("v(o1p,o1n)", "vi1p"), ("v(o2p,o2n)", "vi2p")):
                session.command(f"noise {vector} {source} dec 20 1k 100meg 1", "setplot previous")
                spectrum = session.table("ota_noise", "inoise_spectrum")
                noises.append(model.fit_noise(spectrum[:, 0], spectrum[:, 1]))
        finally:
            session.close()

        # gate drive, branch resistance and temperature against the vctl pin
        session = Session(block_deck("drive", header, netlist), folder / "drive")
        try:
            session.alter(vbank=common_mode)
            session.command("op")
            celsius, vdd = session.values("v(celsius)", "v(vdd)")
            session.command(f"dc vcontrol {SWEEP[0] - 0.05:.3f} {SWEEP[-1] + 0.05:.3f} 0.01")
            data = session.table("drive", "v(vctl)", "v(gp)", "v(gn)", "v(ap)", "v(an)", "i(vbp)", "i(vbn)")
        finally:
            session.close()
        vctl, gate_p, gate_n, vap, van, ibp, ibn = data[:, 1::2].T
        drive = model.fit_drive(vctl, (gate_p + gate_n) / 2)
        branch_block = (vap - van) / (ibp - ibn)

        # Mt's law with its gates from a source, over the whole supply
        session = Session(block_deck("branch", header, netlist), folder / "branch")
        try:
            session.command(f"dc vgate 0 {vdd:.4f} 0.01")
            data = session.table("branch", "v(gp)", "v(ap)", "v(an)", "i(vbp)", "i(vbn)")
        finally:
            session.close()
        vgate, vap, van, ibp, ibn = data[:, 1::2].T
        ut = model.thermal_voltage(celsius)
        branch, fit_error = model.fit_branch(vgate - fixture.INPUT_CM, (vap - van) / (ibp - ibn), ut)

        # capacitor bank at every code, at 1 MHz
        session = Session(block_deck("capbank", header, netlist), folder / "capbank")
        capacitance, lead = [], []
        try:
            for code in fixture.CODES:
                session.alter(code=code)
                session.command("ac dec 10 1meg 2meg")
                row = session.table("capbank", "v(out)", "i(vvg)")[0]
                c, r = model.fit_capacitor(row[0], complex(row[1], row[2]) / complex(row[4], row[5]))
                capacitance.append(c)
                lead.append(r)
        finally:
            session.close()

        filter_model = model.Filter(branch, drive, capacitance, lead, model.fit_amplifier(freq, a1, i1),
                                    model.fit_amplifier(freq, a2, i2), *noises, common_mode=common_mode, celsius=celsius)
        filter_model.save(folder / "model.json")
        branch_model = filter_model.resistance(vctl)
        figures.update({
            "celsius": celsius, "out_cm_v": common_mode, "rs_kohm": branch.series / 1e3, "rp_kohm": branch.parallel / 1e3,
            "beta_ua_v2": branch.channel.beta * 1e6, "vt_v": branch.channel.threshold,
            "slope_n": branch.channel.slope, "branch_fit_err_pct": 100 * (np.exp(fit_error) - 1),
            "gate_gain": drive.gain,
            "branch_err_pct": 100 * float(np.max(np.abs(branch_model / branch_block - 1))),
            "c1_pf": capacitance[trim.NOMINAL_CODE] * 1e12, "lead_ohm": lead[trim.NOMINAL_CODE],
            "ota1_ft_mhz": filter_model.ota1.unity / 2e6 / np.pi, "ota1_a0_db": 20 * np.log10(filter_model.ota1.dc_gain),
            "ota1_p2_mhz": filter_model.ota1.second / 2e6 / np.pi,
            "ota1_cin_pf": filter_model.ota1.input_capacitance * 1e12,
            "ota2_ft_mhz": filter_model.ota2.unity / 2e6 / np.pi, "ota2_p2_mhz": filter_model.ota2.second / 2e6 / np.pi,
            "ota_en_nv": noises[0].white * 1e9, "ota_flicker_khz": noises[0].corner / 1e3,
        })

        # the trim on the model, then the transistors over vctl at its code
        code, vctl_trim, cutoff, q = model.trimmed(filter_model)
        ideal_q = filter_model.ideal().cutoff_and_q(code, vctl_trim)[1]
        figures.update({"code": code, "vctl_v": vctl_trim, "fc_model_mhz": cutoff / 1e6, "q_model": q,
                        "q_lift_model_pct": 100 * (q / ideal_q - 1),
                        "vn_model_uv": 1e6 * filter_model.noise(code, vctl_trim)})

        session = Session(fixture.biquad_deck("kurbiq model bench", header, netlist), folder)
        rows = []
        try:
            figures["filter_op_iterations"] = session.start(fixture.LOOSE_NODES)
            for setting in SWEEP:
                transistors = trim.response(session, code, setting)
                modelled = filter_model.cutoff_and_q(code, setting)
                rows.append((setting, modelled[0], transistors[0], modelled[1], transistors[1]))
            trimmed = trim.response(session, code, vctl_trim)
            session.command(fixture.NOISE_SOLVER, f"noise v(outp,outn) vinp dec 40 {model.NOISE_BAND[0]:g} {model.NOISE_BAND[1]:g} 1")
            noise, = session.values("inoise_total")
        finally:
            session.close()
        rows = np.array(rows)
        errors = 100 * (rows[:, 1] / rows[:, 2] - 1)
        figures.update({"fc_transistors_mhz": trimmed[0] / 1e6, "q_transistors": trimmed[1],
                        "fc_trim_err_pct": 100 * abs(trimmed[0] / fixture.TARGET_HZ - 1),
                        "vn_transistors_uv": 1e6 * noise,
                        "q_err_worst_pct": worst(100 * (rows[:, 3] / rows[:, 4] - 1)),
                        "fc_err_signed_pct": worst(errors),
                        "fc_err_pct": float(np.max(np.abs(errors)))})
        np.savetxt(folder / "sweep.txt", rows, fmt="%.6e",
                   header="vctl (V), fc model (Hz), fc transistors (Hz), Q model, Q transistors")
        grid = np.round(np.arange(fixture.VCTL_RANGE[0], fixture.VCTL_RANGE[1] + 1e-9, 0.01), 3)
        codes = [(c, v, filter_model.cutoff_and_q(c, v)[0]) for c in fixture.CODES for v in grid]
        np.savetxt(folder / "codes.txt", codes, fmt="%.6e", header="code, vctl (V), fc model (Hz)")
    except (SimulationError, MeasureError, model.ModelError, trim.TrimError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    trim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
