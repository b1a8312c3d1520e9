import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

RAILS = {"vdd", "vss"}


# netlist reading

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, defaults, device lines)} of every .subckt in text."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subckt {current} is not closed")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            found[current] = (ports, defaults, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"unmatched {line!r}")
            current = None
        elif current is not None:
            found[current][2].append(line)
    if current is not None:
        raise ValueError(f"subckt {current} is not closed")
    return found


def instance(line, library):
    """(name, nets, subckt, parameters) of an X line."""
    words = line.split()
    positional = [word.lower() for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    subckt = positional[-1]
    if subckt not in library:
        raise KeyError(f"{words[0]}: no subckt {subckt}")
    nets = positional[:-1]
    if len(nets) != len(library[subckt][0]):
        raise ValueError(f"{words[0]}: {len(nets)} nets for the {len(library[subckt][0])} ports of {subckt}")
    return words[0].lower(), nets, subckt, parameters


def flatten(library, name, prefix=""):
    """Device lines of subckt name with every X expanded, as (name, nets, rest)."""
    ports, _, lines = library[name]
    devices = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "x":
            child_name, nets, child, _ = instance(line, library)
            mapping = dict(zip(library[child][0], (net_name(net, ports, prefix) for net in nets)))
            for device, device_nets, rest in flatten(library, child, f"{prefix}{child_name}."):
                devices.append((device, [mapping.get(net, net) for net in device_nets], rest))
            continue
        count = {"n": 4, "c": 2, "r": 2}.get(words[0][0].lower())
        if count is None:
            raise ValueError(f"unexpected device {words[0]}")
        nets = [net_name(net.lower(), ports, prefix) for net in words[1:1 + count]]
        devices.append((prefix + words[0].lower(), nets, words[1 + count:]))
    return devices


def net_name(net, ports, prefix):
    # a child's ports are renamed by its caller, so only inner nets take the prefix
    return net if net in ports or net in RAILS else prefix + net


def ilfd_library():
    text = "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in ("ilfd", "ilfd_cell"))
    return subcircuits(text)


def stages():
    library = ilfd_library()
    found = [instance(line, library) for line in library["ilfd"][2] if line[0].lower() == "x"]
    return library, sorted(found)


# ILFD ring

def test_ilfd_is_three_cells_in_a_crossed_ring():
    library, found = stages()
    assert [name for name, _, subckt, _ in found] == ["xstage0", "xstage1", "xstage2"]
    assert {subckt for _, _, subckt, _ in found} == {"ilfd_cell"}
    ports = library["ilfd_cell"][0]
    nets = [dict(zip(ports, each_nets)) for _, each_nets, _, _ in found]
    for this, following in zip(nets, nets[1:]):
        assert (following["inp"], following["inn"]) == (this["outp"], this["outn"])
        assert following["tail"] == this["next_tail"]
    assert (nets[0]["inp"], nets[0]["inn"]) == (nets[2]["outn"], nets[2]["outp"])
    assert nets[0]["tail"] == nets[2]["next_tail"]
    assert len({each["tail"] for each in nets}) == 3


def test_only_the_injected_stage_has_a_smaller_tail():
    library, found = stages()
    defaults = library["ilfd_cell"][1]
    assert (defaults["tail_nfin"], defaults["tail_nf"]) == ("16", "8")
    parameters = {name: each for name, _, _, each in found}
    assert parameters["xstage0"] == {"tail_nfin": "24", "tail_nf": "3"}
    assert parameters["xstage1"] == parameters["xstage2"] == {}
    ports = library["ilfd_cell"][0]
    tail0 = dict(zip(ports, found[0][1]))["tail"]
    injector = [line.split()[0] for line in library["ilfd"][2] if tail0 in line.lower().split()[1:4]]
    assert sorted(injector) == ["Nsteer_inject", "Nsteer_standin"]


def test_every_ilfd_net_carries_one_wire_load():
    devices = flatten(ilfd_library(), "ilfd")
    wires = {}
    nets = set()
    for name, device_nets, rest in devices:
        nets.update(device_nets)
        if name.split(".")[-1].startswith("cw"):
            assert device_nets[1] == "vss" and rest == ["{cwire*cscale}"], name
            wires[device_nets[0]] = wires.get(device_nets[0], 0) + 1
    assert {net: count for net, count in wires.items() if count != 1} == {}
    assert nets - RAILS - set(wires) == set()
    assert len(devices) == 343


def test_flatten_fails_on_a_missing_cell():
    text = (ROOT / "circuits" / "ilfd.sp").read_text()
    with pytest.raises(KeyError):
        flatten(subcircuits(text), "ilfd")


def test_garbled_subckt_fails():
    with pytest.raises(ValueError):
        subcircuits(".subckt a x y\nR1 x y 1\n")
    with pytest.raises(ValueError):
        subcircuits(".subckt a x y\nR1 x y 1\n.ends\n.ends\n")


# cells and parents

def test_bench_cells_are_leaves_that_cover_their_parents():
    with open(spice.CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    schematics = {cell["name"]: ROOT / cell["schematic"] for cell in config["cell"]}
    for name, path in schematics.items():
        assert re.search(rf"^\.subckt {name}\s", path.read_text(), re.MULTILINE), name
    assert "ilfd_cell" in schematics and "ilfd" not in schematics
    parents = subcircuits("".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in spice.PARENTS))
    uses = {"osc": ["vco", "ilfd"], "model": ["hurtleclk"], "loop": ["hurtleclk"], "pump": ["vco"], "divider": ["vco", "ilfd"]}
    for bench in config["bench"]:
        if "cell" not in bench:
            assert "no_corners" in bench, bench["name"]
            continue
        assert not set(bench["cell"]) & set(spice.PARENTS), bench["name"]
        library = dict(parents)
        library.update(subcircuits("".join(schematics[name].read_text() for name in bench["cell"])))
        for top in uses[bench["name"]]:
            assert flatten(library, top)


def test_local_cells_leave_parents_to_the_preamble(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ctx = spice.Context.local("tt", tmp_path)
    defined = set(subcircuits((tmp_path / "cells.spice").read_text()))
    assert {"ilfd_cell", "vco_cell"} <= defined
    assert not defined & set(spice.PARENTS)
    assert f".include {ROOT / 'circuits' / 'ilfd.sp'}\n" in ctx.preamble("title")


def test_a_replaced_parent_is_read_from_its_own_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    ctx = spice.Context.local("tt", tmp_path)
    preamble = ctx.preamble("title", {"hurtleclk": tmp_path / "split.sp"})
    assert f".include {tmp_path / 'split.sp'}\n" in preamble
    assert str(ROOT / "circuits" / "hurtleclk.sp") not in preamble
    assert f".include {ROOT / 'circuits' / 'vco.sp'}\n" in preamble
    assert preamble.index("vco.sp") < preamble.index("split.sp")
    with pytest.raises(spice.SimulationError):
        ctx.preamble("title", {"cp": tmp_path / "split.sp"})


# Replica bias

def replica_devices(text=None):
    """{name: (nets, parameters)} of the replica bias's devices; R and C keep their value text."""
    text = text if text is not None else (ROOT / "circuits" / "replica_bias.sp").read_text()
    _, _, lines = subcircuits(text)["replica_bias"]
    devices = {}
    for line in lines:
        words = line.split()
        count = {"n": 4, "c": 2, "r": 2}[words[0][0].lower()]
        nets = [word.lower() for word in words[1:1 + count]]
        rest = words[1 + count:]
        parameters = dict(word.lower().split("=", 1) for word in rest if "=" in word)
        if words[0][0].lower() in "rc":
            parameters["value"] = rest[0]
        devices[words[0].lower()] = (nets, parameters)
    return devices


def device(devices, name):
    if name not in devices:
        raise KeyError(f"the replica bias has no {name}")
    return devices[name]


def value(devices, name):
    """A resistor's or capacitor's value before its corner scale."""
    return spice.spice_number(device(devices, name)[1]["value"].strip("{}").split("*")[0])


def test_replica_vbp_devices_and_resistors_scale_together():
    devices = replica_devices()
    names = ("nvbp_diode", "noffset", "nrise", "nrise_switch", "nfall")
    copies = {int(device(devices, name)[1]["m"]) for name in names}
    assert copies == {16}
    for name in ("rrise", "rfall"):
        assert value(devices, name) * 16 == pytest.approx(10e3)


def test_replica_boost_keeps_the_filter_diode_density():
    devices = replica_devices()
    copy_nets, copy = device(devices, "ncopy_out")
    boost_nets, boost = device(devices, "ncopy_boost")
    assert (boost["nfin"], boost["l"]) == (copy["nfin"], copy["l"])
    assert int(boost["m"]) == 3 * int(copy["m"])
    diode_nets, diode = device(devices, "nfilter_ref")
    boost_diode_nets, boost_diode = device(devices, "nfilter_boost")
    assert boost_diode["l"] == diode["l"]
    assert int(boost_diode["nfin"]) == 3 * int(diode["nfin"])
    assert boost_nets[0] == boost_diode_nets[0] == diode_nets[0] == "filter_ref"

    # gates switched to their mirrors, so no switch carries the boost's current
    assert boost_nets[1] == "boost_p" and boost_diode_nets[1] == "boost_n"
    assert {device(devices, "nboost_p_on")[0][0], device(devices, "nboost_p_on")[0][2]} == {copy_nets[1], "boost_p"}
    assert {device(devices, "nboost_n_on")[0][0], device(devices, "nboost_n_on")[0][2]} == {"filter_ref", "boost_n"}


def test_replica_filter_values():
    devices = replica_devices()
    assert value(devices, "rfilter") == pytest.approx(2.5e6)
    assert value(devices, "cfilter") == pytest.approx(10e-12)


def test_replica_reading_fails_on_a_missing_device_or_value():
    text = (ROOT / "circuits" / "replica_bias.sp").read_text()
    with pytest.raises(KeyError):
        device(replica_devices(text.replace("Ncopy_boost ", "Ncopy_extra ")), "ncopy_boost")
    with pytest.raises(ValueError):
        value(replica_devices(text.replace("{2.5meg*rscale}", "{2.5x*rscale}")), "rfilter")
