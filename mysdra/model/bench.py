"""Model bench, parameters from block runs and the model against the transistors.

signoff runs this once for each corner, as the command of the bench `model`. It runs
the block decks through the corner's header and netlist, fills the model's parameters
from their figures, and prints the model's servo loop, noise and output impedance. It
then runs the whole-driver phase deck at 2 MHz and the small-signal bench on the same
netlist, and prints the model's delay, the transistors' delay and error_deg, the
magnitude of their difference, and the relative errors of the model's noise and output
impedance against the small-signal bench. Any failed run or missing figure stops it
with exit 1.
"""

import argparse
import sys
from pathlib import Path

from .. import measure
from .. import post
from . import delay, envelope, extract, impedance, noise, servo
from .parameters import Parameters, save

FREQUENCY = 2e6
LOAD = 1000.0
CURRENT = 500e-6
PHASE_STOP = 60e-6
PHASE_PERIODS = 10
ROTATION_FREQUENCY = 5e6
SMALLSIG_FREQUENCY = 1e6

ENVELOPE = ["tap_attenuation", "filter_pole", "integrator_gain", "integrator_unity",
            "inphase_offset", "quadrature_offset"]
CARRIER = ["sense_resistance", "multiplier_gain", "multiplier_pole", "multiplier_offset", "current_gain",
           "current_pole", "pin_capacitance", "reference_resistance", "reference_capacitance",
           "side_resistance", "side_capacitance", "multiplier_noise", "current_noise", "noise_corner",
           "servo_noise"]
SERVO = ["servo_first_resistance", "servo_first_capacitance", "servo_second_resistance",
         "servo_second_capacitance", "servo_transconductance", "servo_pole"]
SERVO_CHECKS = ["servo_crossover", "servo_margin"]
LOOP_NOISE = ["filter_leg_resistance", "control_leg_resistance", "inphase_dda_noise", "quadrature_dda_noise"]
SMALLSIG = ["noise_pa", "zout_kohm"]


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def block_parameters(env):
    """The model's parameters at this corner, from the block decks, and the servo deck's own loop."""
    envelope_figures, _ = extract.run_deck("benches/model/envelope.sp", "envelope", env, ENVELOPE)
    carrier_figures, _ = extract.run_deck("benches/model/carrier.sp", "carrier", env, CARRIER)
    edge_figures, _ = extract.run_deck("benches/model/demodulator.sp", "demodulator", env, ["edge_delay"])
    servo_figures, _ = extract.run_deck("benches/model/servo.sp", "servo", env, SERVO + SERVO_CHECKS)
    noise_figures, _ = extract.run_deck("benches/model/loopnoise.sp", "loopnoise", env, LOOP_NOISE)
    values = {name: envelope_figures[name] for name in ENVELOPE}
    values.update({name: carrier_figures[name] for name in CARRIER})
    values.update({name: servo_figures[name] for name in SERVO})
    values.update({name: noise_figures[name] for name in LOOP_NOISE})
    values.update(corner=env["SIGNOFF_CORNER"], temperature=float(env["SIGNOFF_TEMP"]),
                  supply=float(env["SIGNOFF_VDD"]), reference_peak=0.5,
                  edge_delay=edge_figures["edge_delay"])
    checks = {"servo_deck_crossover_khz": servo_figures["servo_crossover"] / 1e3,
              "servo_deck_margin_deg": servo_figures["servo_margin"]}
    return Parameters(**values), checks


def model_figures(parameters):
    """The model's servo loop, noise and output impedance, by name, in the rows' units."""
    figures = {"servo_crossover_khz": servo.crossover(parameters, LOAD) / 1e3,
               "servo_margin_deg": servo.phase_margin(parameters, LOAD)}
    for name, value in noise.noise_terms(parameters, SMALLSIG_FREQUENCY).items():
        figures[f"noise_{name}_pa"] = float(value) * 1e12
    figures["noise_pa"] = float(noise.output_noise(parameters, SMALLSIG_FREQUENCY)) * 1e12
    figures["zout_kohm"] = float(impedance.output_impedance(parameters, SMALLSIG_FREQUENCY)) / 1e3
    return figures


def relative_error_pct(model, transistors):
    """Magnitude of the model's relative error, 100 |model / transistors - 1| (%)."""
    if not transistors > 0:
        raise ValueError(f"the transistor figure must be positive, not {transistors!r}")
    return 100 * abs(model / transistors - 1)


def transistor_small_signal(env):
    """noise_pa and zout_kohm of the small-signal bench on the same netlist; its other lines are not read."""
    figures, _ = extract.run_deck("benches/smallsig.sp", "smallsig", env, SMALLSIG)
    return {name: figures[name] for name in SMALLSIG}


def transistor_delay(env):
    """Signed delay of the whole driver at 2 MHz, read as the phase bench reads it."""
    _, folder = extract.run_deck("benches/phase.sp", "phase", env, ["vctl_v"])
    time, wave = measure.read_wrdata(str(folder / "phase.txt"), ["iload", "sinp", "sinn"])
    _, signed = post.steady(time, wave["iload"], wave["sinp"] - wave["sinn"], FREQUENCY,
                            PHASE_STOP, PHASE_PERIODS, "model: driver")
    return signed


def mark_complete(env):
    """Leave a file that says every run of the bench ended and every figure was printed.

    make reads it, since signoff's exit status also counts the rows that a figure misses.
    """
    (Path(env["SIGNOFF_DIR"]) / "complete").write_text("every run ended and every figure was printed\n")


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--blocks", action="store_true",
                           help="block decks only, for sampled parameters; no driver run")
    blocks_only = arguments.parse_args(argv).blocks
    try:
        env = extract.environment()
        parameters, checks = block_parameters(env)
        save(parameters, Path(env["SIGNOFF_DIR"]) / "parameters.json")
        print(f"model: parameters written to {Path(env['SIGNOFF_DIR']) / 'parameters.json'}", flush=True)
        figures = model_figures(parameters)
        for name, value in checks.items():
            report(name, value)
        for name, value in figures.items():
            report(name, value)
        if blocks_only:
            report("edge_ns", parameters.edge_delay * 1e9)
            report("quadrature_offset_mv", parameters.quadrature_offset * 1e3)
            report("inphase_offset_mv", parameters.inphase_offset * 1e3)
            report("multiplier_offset_mv", parameters.multiplier_offset * 1e3)
            report("model_delay_deg", delay.closed_loop_delay(parameters, FREQUENCY, LOAD, CURRENT))
            for name, value in envelope.margins(parameters, ROTATION_FREQUENCY).items():
                report(f"loop_{name}", value)
            mark_complete(env)
            return 0
        terms = delay.delay_terms(parameters, FREQUENCY, LOAD, CURRENT)
        for name, value in terms.items():
            report(f"term_{name}_deg", value)
        model = delay.closed_loop_delay(parameters, FREQUENCY, LOAD, CURRENT)
        # the envelope loops with the other loop closed and the 5 MHz rotation
        for name, value in envelope.margins(parameters, ROTATION_FREQUENCY).items():
            report(f"loop_{name}", value)
        transistors = transistor_delay(env)
        report("model_delay_deg", model)
        report("driver_delay_deg", transistors)
        report("error_deg", abs(model - transistors))
        small_signal = transistor_small_signal(env)
        for name, value in small_signal.items():
            report(f"smallsig_{name}", value)
        report("noise_error_pct", relative_error_pct(figures["noise_pa"], small_signal["noise_pa"]))
        report("zout_error_pct", relative_error_pct(figures["zout_kohm"], small_signal["zout_kohm"]))
        mark_complete(env)
    except (extract.RunError, measure.MeasureError, ValueError) as error:
        print(f"model: ERROR {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
