"""hurtleclk benches: python3 benches/hurtleclk_bench.py MODE [CORNER FOLDER], MODE one of MODES below."""

import json
import os
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import spice  # noqa: E402


MODEL_WORKERS = 3
OSC_WORKERS = 2


def context(local=None):
    """The corner as signoff sets it up, or (corner, folder) set up alike outside signoff."""
    if local:
        corner, folder = local
        return spice.Context.local(corner, Path(folder).resolve())
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise spice.InputError("not set: " + ", ".join(missing) + "; outside signoff give CORNER FOLDER")
    return spice.Context(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])


def print_figures(prefix, figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
        sys.stdout.flush()


def osc(ctx):
    import decks
    import osc as oscillator

    # Two decks at a time: this bench is among the first eight jobs, and the loop bench
    # at its last corner waits for one of them to end. The runs' slots keep the pools
    # together within the cores.
    ctx.workers = max(ctx.workers, OSC_WORKERS)
    result = oscillator.measure(ctx)
    table = {"corner": ctx.name, "controls": decks.control_points(ctx.vdd),
             "table": result["table"], "kvco_per_v": result["kvco_per_v"]}
    (ctx.folder / "osc_table.json").write_text(json.dumps(table, indent=1))
    print(f"osc {ctx.name}: f in GHz at vctrl = 0.15 V, vdd/2, vdd-0.15 V; Kvco/f at vdd/2 (schematic)")
    for band, points in sorted(result["table"].items()):
        cells = " ".join(f"{value:7.3f}" for value in points)
        print(f"  band {band:2d}: {cells}   Kvco/f {result['kvco_per_v'][band]:5.2f} /V")

    print_figures("osc", {"fmin_ghz": result["fmin_ghz"], "fmax_ghz": result["fmax_ghz"],
                          "band_overlap_pct": result["band_overlap_pct"]})


def divider(ctx):
    import divider as divider_bench

    result = divider_bench.measure(ctx)
    least, _ = divider_bench.report(ctx, result)
    if result["failed"]:
        raise divider_bench.DividerError(f"{len(result['failed'])} cases failed")
    print_figures("divider", {"lock_margin_pct": least})


def loop_parameters(ctx, seeds=()):
    """The loop parameters with the jitter bench's runs and each seed's pump currents in
    their pool; those runs; the currents {seed: pump_currents result}."""
    import decks
    import jitter as jitter_bench
    import loop_parameters as model_parameters
    import pump_currents

    # Three decks at a time whatever the pool: signoff starts at most eight jobs, and the loop
    # bench at its last corner waits for the first of them to finish, which is this one.
    # A planted fault also reruns this bench alone at every corner, where two decks at a
    # time left two of the eight cores idle.
    ctx.workers = max(ctx.workers, MODEL_WORKERS)
    start_jitter, runs = jitter_bench.pooled(ctx)
    seeded = {}

    def start(pool, law):
        seeded.update({seed: pool.submit(pump_currents.seeded_pump_currents, ctx, seed, decks.ICP)
                       for seed in seeds})
        collect_jitter = start_jitter(pool, law)

        def collect():
            collect_jitter()
            for job in seeded.values():
                job.result()

        return collect

    parameters = model_parameters.loop_parameters(ctx, start)
    return parameters, runs, {seed: job.result() for seed, job in seeded.items()}


def model(ctx):
    import jitter as jitter_bench
    import mismatch
    import model_bench

    # The locked row model.jitter_rms_ps is read from this bench, so the jitter estimate
    # runs here too, on the same parameters.
    parameters, runs, seeded = loop_parameters(ctx, mismatch.SEEDS)
    path = ctx.folder / "model_parameters.json"
    path.write_text(parameters.to_json())
    figures = model_bench.rows(ctx, parameters, seeded)
    figures["lock_time_us"] = model_bench.lock_time(ctx, path)
    figures.update(model_bench.reach(ctx, path))
    figures["jitter_rms_ps"] = jitter_bench.jitter_rms(
        ctx, parameters, runs, f"signoff sim signoff/hurtleclk.toml model --corner {ctx.name}")
    jitter_cpu = runs["ledger"].cpu_seconds
    print(f"model {ctx.name}: cpu of the block measurements, rows, lock time and reach "
          f"{ctx.cpu_seconds - jitter_cpu:.0f} s, cpu of the jitter estimate {jitter_cpu:.0f} s")
    print_figures("model", figures)


def jitter(ctx):
    import jitter as jitter_bench

    parameters, runs, _ = loop_parameters(ctx)
    value = jitter_bench.jitter_rms(ctx, parameters, runs, f"make jitter CORNER={ctx.name}")
    print_figures("jitter", {"jitter_rms_ps": value})


def loop(ctx):
    import loop as loop_bench

    figures = loop_bench.run(ctx)
    print_figures("loop", figures)


def pump(ctx):
    import pump as charge_pump

    print_figures("pump", charge_pump.run(ctx))


MODES = {"osc": osc, "divider": divider, "model": model, "jitter": jitter, "loop": loop, "pump": pump}


@spice.answered
def main(argv):
    if len(argv) not in (2, 4):
        raise spice.InputError(f"usage: hurtleclk_bench.py {'|'.join(MODES)} [CORNER FOLDER]")
    mode = spice.choose("mode", argv[1], MODES)
    start = time.time()
    ctx = context(argv[2:])
    spice.pdk_root()
    try:
        MODES[mode](ctx)
    except spice.InputError:
        raise
    except Exception:
        traceback.print_exc()
        print(f"{mode}: failed", file=sys.stderr)
        return 1
    print(f"{mode} {ctx.name}: simulated {ctx.simulated_ns:.0f} ns, "
          f"cpu {ctx.cpu_seconds:.0f} s, wall {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
