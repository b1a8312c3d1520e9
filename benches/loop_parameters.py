"""Loop parameters: every parameter of the loop model at one corner, from the block measurements."""

import sys
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import spice
from band_search import (PROBE_BANDS, TUNING_DEGREE, band_span, check_band, fitted_bands, nearest_band,
                         slowest_period, tuning_controls, tuning_residuals)
from decks import ICP
from detector import measure_detector
from ilfd import measure_divider
from ilfd_range import ilfd_lock_range
from lock_window import WINDOW_RESOLUTION, measure_window
from loop_filter import measure_filter
from pump_currents import measured_pump, pump_currents
from replica import measure_replica
from ring import tuning
from trim import TRIMS, measure_trim, trim_name, trim_step

sys.path.insert(0, str(spice.ROOT))
from model.pll import REFERENCE_HZ, Filter, Ilfd, Parameters, select_band as searched_band  # noqa: E402
from model.tuning import fit_tuning  # noqa: E402

TARGET_HZ = 7.0e9


def logic_band(law, preset, frequency):
    """The band the logic's search keeps for a channel at frequency, vctrl held at preset."""
    # the model's search reads only the law, the preset and the reference of a parameter set
    held = SimpleNamespace(tuning=law, preset_v=preset, reference_hz=REFERENCE_HZ)
    return searched_band(held, round(frequency / REFERENCE_HZ))


def _edge_text(found, edge):
    low, high = found[f"{edge}_bracket"]
    outer = "open" if high is None else f"{high / 1e9:.3f}"
    return f"{found[edge] / 1e9:.3f} GHz ({low / 1e9:.3f} to {outer})"


def range_source(found):
    """Where the model's locking range comes from, for the parameter set's sources."""
    open_edges = [edge for edge in ("lower", "upper") if found[f"{edge}_bracket"][1] is None]
    text = (f"{found['run']} (staircase of the nominal ILFD on band {found['band']} at vdd/2, "
            f"trim {found['trim']:+d} from {', '.join(found['trim_runs'])}, ring from {found['ring_run']})")
    if open_edges:
        text += f"; the {' and '.join(open_edges)} edge held lock at the last step, a bound"
    return text


def print_range(found, ratio_band):
    """The log's lines on the measured locking range."""
    print(f"  ilfd locking range on band {found['band']} at vdd/2, trim {found['trim']:+d}: "
          f"lower {found['lower_fraction']:.4f}, upper {found['upper_fraction']:.4f} "
          f"of the free-running {found['free'] / 1e9:.4f} GHz (oscillator {found['frequency'] / 1e9:.4f} GHz)")
    print(f"    lower edge {_edge_text(found, 'lower')}, upper edge {_edge_text(found, 'upper')}; "
          f"runs {found['ring_run']}, {', '.join(found['trim_runs'])}, {found['run']}")
    if found["band"] != ratio_band:
        print(f"    the logic's search keeps band {found['band']} for 7.0 GHz, the ratio's band is {ratio_band}")


def loop_parameters(ctx, jitter_start=None):
    """Every parameter of the loop model at ctx's corner, schematic.

    jitter_start(pool, law), when given, puts the jitter runs of the 7 GHz band in the same
    pool once the tuning law is known, and returns a collector that is called once the
    blocks are done.
    """
    vdd = ctx.vdd
    middle = vdd / 2
    controls = tuning_controls(vdd)
    pool = ThreadPoolExecutor(ctx.workers)
    try:
        # The lowest probe band is the slowest at vmid, so it runs first, blind, and sizes
        # the other two. The blocks run meanwhile.
        slowest_probe, *other_probes = sorted(PROBE_BANDS)
        probes = {slowest_probe: pool.submit(tuning, ctx, slowest_probe, [middle])}
        detector_job = pool.submit(measure_detector, ctx)
        window_job = pool.submit(measure_window, ctx)
        pump_job = pool.submit(pump_currents, ctx, ICP)
        filter_job = pool.submit(measure_filter, ctx)
        replica_job = pool.submit(measure_replica, ctx)
        longest = 1e-9 / probes[slowest_probe].result()[0][1]
        probes.update({band: pool.submit(tuning, ctx, band, [middle], longest) for band in other_probes})

        # each band's first point sized from the probes
        periods = {band: 1e-9 / job.result()[0][1] for band, job in probes.items()}
        low, high = band_span(periods)
        bands = fitted_bands(low, high)
        check = check_band(bands)
        tuning_jobs = {band: pool.submit(tuning, ctx, band, controls,
                                         slowest_period(periods, band, controls[0], middle))
                       for band in bands}
        check_controls = [controls[0], middle, controls[-1]]
        check_job = pool.submit(tuning, ctx, check, check_controls,
                                slowest_period(periods, check, check_controls[0], middle))

        points = [(band, vctrl, 1e9 * frequency)
                  for band, job in tuning_jobs.items() for vctrl, frequency in job.result()]
        law = fit_tuning(points, degree=TUNING_DEGREE, centre=middle, low=controls[0], band_degree=2,
                         high=controls[-1])

        # The locking range's five runs follow one another, so they start first, then the
        # divider at the 7 GHz band, since starting the jitter runs holds this thread for
        # their period run.
        band = nearest_band(law, middle, TARGET_HZ)
        range_band = logic_band(law, middle, TARGET_HZ)
        range_job = pool.submit(ilfd_lock_range, ctx, range_band)
        divider_job = pool.submit(measure_divider, ctx, band, law.frequency(middle, band) / 1e9)
        collect = jitter_start(pool, law) if jitter_start is not None else None
        trim_jobs = {trim: pool.submit(measure_trim, ctx, band, trim) for trim in TRIMS}

        check_points = [(check, vctrl, 1e9 * frequency) for vctrl, frequency in check_job.result()]
        currents = pump_job.result()
        filtered = filter_job.result()
        replica = replica_job.result()
        detector = detector_job.result()
        window = window_job.result()
        free, latency = divider_job.result()
        trims = {trim: job.result() for trim, job in trim_jobs.items()}
        locking = range_job.result()
        if collect is not None:
            collect()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    fit = filtered["fit"]
    pole_node = min(("vbn", "vbp"), key=lambda node: replica[f"{node}_corner"])
    parameters = Parameters(
        corner=ctx.name, vdd=vdd, tuning=law,
        ilfd=Ilfd(ratio=free["ratio"], trim_step=trim_step(trims), lock_lower=locking["lower_fraction"],
                  lock_upper=locking["upper_fraction"]),
        pump=measured_pump(currents),
        filter=Filter(r1=fit["r1"], c1=fit["c1"], c2=fit["c2"]),
        reset_pulse=(detector["together"] + detector["late"]) / 2,
        replica_pole=replica[f"{pole_node}_corner"],
        divider_latency=latency["latency"],
        window_up=window["up"], window_down=window["down"],
        sources={
            "corner": f"{ctx.name}, schematic, cwire {ctx.cwire}",
            "tuning": ", ".join(f"osc_tuning_{band}" for band in bands)
                      + f" ({len(controls)} control voltages each, degree {TUNING_DEGREE} in v, 2 in the band)",
            "tuning_check": f"osc_tuning_{check} (not fitted)",
            "tuning_bands": ", ".join(f"osc_tuning_{band}" for band in PROBE_BANDS)
                            + " at vdd/2, span of the channels' bands",
            "ilfd.ratio": f"{free['run']} (band {band}, inj_en 0, vdd/2)",
            "ilfd.trim_step": ", ".join(trim_name(trim) for trim in TRIMS)
                              + " (divider alone on the replica bias)",
            "ilfd.lock_range": range_source(locking),
            "pump": "pump_currents_icp2 (up, down), pump_leakage_icp2 (leakage), at vdd/2",
            "filter": filtered["run"],
            "reset_pulse": f"{detector['run']} (mean of edges together and fdiv 50 ps late)",
            "replica_pole": f"{replica['run']} (-3 dB of vctrl to {pole_node}, the lower)",
            "divider_latency": f"{latency['run']} (ILFD buffer and pdiv retiming)",
            "window": f"{window['run']} (bisection of a lead and a lag, each event alone from rest, "
                      f"to {WINDOW_RESOLUTION * 1e12:g} ps)",
        })

    # what the fits and checks gave
    residuals = tuning_residuals(law, points)
    check_residuals = tuning_residuals(law, check_points)
    print(f"model {ctx.name}: tuning law on bands {', '.join(map(str, bands))} "
          f"(span {low} to {high} from probes at vdd/2)")
    print(f"  largest residual of the fit {max(map(abs, residuals)):.2f} %")
    print(f"  band {check}, not fitted: " + ", ".join(
        f"{vctrl:.3f} V {frequency / 1e9:.3f} GHz ({residual:+.2f} %)"
        for (_, vctrl, frequency), residual in zip(check_points, check_residuals)))
    print(f"  band {band} at vdd/2: law {law.frequency(middle, band) / 1e9:.3f} GHz, "
          f"ilfd run's oscillator {free['f_vco'] / 1e9:.3f} GHz")
    print(f"  ilfd: ratio {free['ratio']:.4f}, trim step {100 * parameters.ilfd.trim_step:.3f} % "
          f"(f at trim " + ", ".join(f"{trim:+d} {value / 1e9:.4f}" for trim, value in sorted(trims.items()))
          + " GHz)")
    print_range(locking, band)
    print(f"  pump at vdd/2: up {currents['up_ua'][1]:.2f} uA, down {currents['down_ua'][1]:.2f} uA, "
          f"leakage {currents['leak_na'][1]:+.3f} nA")
    drawn = filtered["drawn"]
    print(f"  filter: R1 {fit['r1']:.1f} ohm, C1 {fit['c1'] * 1e12:.2f} pF, C2 {fit['c2'] * 1e12:.3f} pF "
          f"(drawn {drawn['r1']:.0f} ohm, {drawn['c1'] * 1e12:.0f} pF, {drawn['c2'] * 1e12:.1f} pF "
          f"before scaling); largest error of the fit {100 * fit['largest_error']:.2f} %")
    print(f"  detector overlap: {detector['together'] * 1e12:.1f} ps with edges together, "
          f"{detector['late'] * 1e12:.1f} ps with fdiv 50 ps late (up leading by "
          f"{detector['lead'] * 1e12:.1f} ps)")
    print(f"  lock window: delay {window['delay'] * 1e12:.1f} ps, W_up {window['up'] * 1e12:.1f} ps, "
          f"W_down {window['down'] * 1e12:.1f} ps (brackets {window['up_bracket'][0] * 1e12:.1f} to "
          f"{window['up_bracket'][1] * 1e12:.1f} and {window['down_bracket'][0] * 1e12:.1f} to "
          f"{window['down_bracket'][1] * 1e12:.1f} ps)")
    print(f"  replica bias -3 dB: vbn {replica['vbn_corner'] / 1e6:.0f} MHz (gain {replica['vbn_gain']:.3f}), "
          f"vbp {replica['vbp_corner'] / 1e6:.0f} MHz (gain {replica['vbp_gain']:.3f})")
    print(f"  divider latency {latency['latency'] * 1e12:.1f} ps: buffer {latency['buffer'] * 1e12:.1f} ps, "
          f"retiming flop {latency['flop'] * 1e12:.1f} ps")
    return parameters
