# ==============================================================================
# bench.py : model bench, block runs against the whole core
# ==============================================================================

import os
import sys
from pathlib import Path

from model import blocks, equations
from model.measure import MeasureError, density_at


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise blocks.RunError(f"{name} is not set")
    return value


def main():
    work    = Path(environment("SIGNOFF_DIR"))
    header  = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vin     = float(environment("SIGNOFF_VDD"))
    vddl    = float(environment("SIGNOFF_VDDL"))

    simulator = blocks.Simulator(work, header, netlist, Path.cwd(), vddl)

    # parameters from the block runs
    tables = blocks.characterise(simulator, vin)
    model = equations.Model(tables)
    blocks.characterise_operating_points(simulator, model, vin)

    # whole core, the reference for the DC output
    circuit = blocks.circuit_reference(simulator, vin)
    if circuit["drift"] > 100e-6:
        raise blocks.RunError(f"the whole core had not settled: {circuit['drift'] * 1e6:.1f} uV of drift")
    tables["circuit"] = circuit
    blocks.save(tables, work / "model_tables.json")

    # agreement at the corner's supply
    for load, circuit_vout in zip(blocks.AGREEMENT_LOADS, circuit["vout"]):
        point = equations.operating_point(model, load, vin)
        budget = equations.error_budget(model, load, vin)
        print(f"circuit_vout = {circuit_vout:.6f}")
        print(f"vout_error = {1e3 * abs(point.vout - circuit_vout):.4f}")
        print(f"offset_mv = {budget.offset_mv:.4f}")
        print(f"ratio_mv = {budget.ratio_mv:.4f}")
        print(f"load_term_mv = {budget.load_mv:.4f}")
        print(f"ea_gain_db = {budget.gain_db:.3f}")

        frequency, total, _ = equations.output_noise(model, load)
        print(f"noise_uv_rms = {1e6 * equations.noise_rms(model, load):.3f}")
        print(f"noise_density_10k_nv = {1e9 * density_at(frequency, total, 1e4):.2f}")

    # DC output over the supply range
    for level in model.levels:
        for load in blocks.AGREEMENT_LOADS:
            print(f"vout = {equations.operating_point(model, load, level).vout:.6f}")

    no_load   = equations.operating_point(model, 0.0, vin).vout
    full_load = equations.operating_point(model, blocks.WAKE_LOAD, vin).vout
    print(f"load_regulation_mv = {1e3 * (no_load - full_load):.4f}")
    line = [equations.operating_point(model, blocks.WAKE_LOAD, level).vout for level in (model.levels[0], model.levels[-1])]
    print(f"line_regulation_mv_per_v = {1e3 * (line[1] - line[0]) / (model.levels[-1] - model.levels[0]):.4f}")

    # wake-up
    wake = equations.wake(model)
    print(f"t_wake = {wake.total * 1e6:.4f}")
    print(f"wake_pass_en_ns = {wake.pass_en * 1e9:.1f}")
    print(f"wake_cross_ns = {wake.cross * 1e9:.1f}")
    print(f"wake_comparator_ns = {wake.comparator * 1e9:.1f}")
    print(f"wake_trip_v = {wake.trip:.4f}")
    print(f"slew_limit_v_per_us = {wake.slew_limit * 1e-6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.RunError, MeasureError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
