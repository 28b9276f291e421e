# =============================================================================
# test_headroom_replicas.py  headroom replicas against the core's devices
# =============================================================================

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CORE = ROOT / "cells" / "elacas_core.spice"
AMP = ROOT / "cells" / "elacas_amp.spice"
BENCH = ROOT / "benches" / "headroom.sp"
COPY = "_copy"


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{path}: continuation before any statement")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def subcircuit(path, name):
    """Ports and body statements of one .subckt."""
    body = None
    for tokens in statements(path):
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1].lower() == name:
            body, ports = [], [token.lower() for token in tokens[2:]]
        elif head == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(tokens)
    raise ValueError(f"{path}: no complete .subckt {name}")


def devices(body):
    """MOS instances of the kit: name -> (nets, model, sizes)."""
    found = {}
    for tokens in body:
        if not tokens[0].lower().startswith("x") or len(tokens) < 6:
            continue
        model = tokens[5].lower()
        if not model.startswith("sky130_fd_pr__") or "fet" not in model:
            continue
        sizes = {}
        for token in tokens[6:]:
            key, equals, value = token.partition("=")
            if not equals:
                raise ValueError(f"{tokens[0]}: size {token!r} has no value")
            sizes[key.lower()] = float(value)
        name = tokens[0].lower()
        if name in found:
            raise ValueError(f"{name} appears twice")
        found[name] = ([net.lower() for net in tokens[1:5]], model, sizes)
    return found


def copies(body):
    """Unity VCVS copies: copied node -> sensed node."""
    found = {}
    for tokens in body:
        if tokens[0].lower().startswith("e"):
            if len(tokens) != 6 or tokens[2] != "0" or tokens[4] != "0" or float(tokens[5]) != 1:
                raise ValueError(f"{tokens[0]} is not a unity copy to ground")
            found[tokens[1].lower()] = tokens[3].lower()
    return found


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

def replica_faults(core_path, bench_path):
    """Every way in which the bench's replicas differ from the core."""
    _, core_body = subcircuit(core_path, "elacas_core")
    ports, body = subcircuit(bench_path, "headroom_replicas")
    core = devices(core_body)
    replicas = devices(body)
    copied = copies(body)
    faults = []
    if not replicas:
        faults.append("no replica devices")

    for node, sensed in copied.items():
        if node != sensed + COPY or sensed not in ports:
            faults.append(f"{node} copies {sensed}, not its own port")
    for name, (nets, model, sizes) in replicas.items():
        if name not in core:
            faults.append(f"{name} has no device in the core")
            continue
        core_nets, core_model, core_sizes = core[name]
        for net in nets:
            if net not in copied:
                faults.append(f"{name}: {net} is not a copied net")
        wanted = [net + COPY for net in core_nets]
        if nets != wanted:
            faults.append(f"{name}: nets {' '.join(nets)}, the core's are {' '.join(core_nets)}")
        if model != core_model:
            faults.append(f"{name}: model {model}, the core's is {core_model}")
        if sizes != core_sizes:
            faults.append(f"{name}: sizes {sizes}, the core's are {core_sizes}")

    # every tail (gate on vbn) and cascode (gate on vbc) has a replica of its kind
    kinds = {(tuple(net.removesuffix(COPY) for net in nets), model, tuple(sorted(sizes.items())))
             for nets, model, sizes in replicas.values()}
    for name, (nets, model, sizes) in core.items():
        if nets[1] in ("vbn", "vbc") and (tuple(nets), model, tuple(sorted(sizes.items()))) not in kinds:
            faults.append(f"{name} (gate {nets[1]}) has no replica of its nets and sizes")
    return faults


def hookup_faults(amp_path, core_path, bench_path):
    """Replica ports that are not tied to the amplifier's own nets."""
    core_ports, _ = subcircuit(core_path, "elacas_core")
    amp_ports, amp_body = subcircuit(amp_path, "elacas_amp")
    replica_ports, _ = subcircuit(bench_path, "headroom_replicas")
    core_line = next(tokens for tokens in amp_body
                     if tokens[0].lower().startswith("x") and tokens[-1].lower() == "elacas_core")
    core_to_amp = dict(zip(core_ports, [net.lower() for net in core_line[1:-1]]))
    core_instance = core_line[0].lower()

    top = [tokens for tokens in statements(bench_path) if tokens[0].lower().startswith("x")]
    amplifiers = {tokens[0].lower(): [net.lower() for net in tokens[1:-1]]
                  for tokens in top if tokens[-1].lower() == "elacas_amp"}
    faults = []
    sets = [tokens for tokens in top if tokens[-1].lower() == "headroom_replicas"]
    if len(sets) != len(amplifiers):
        faults.append(f"{len(sets)} replica sets for {len(amplifiers)} amplifiers")
    for tokens in sets:
        nets = [net.lower() for net in tokens[1:-1]]
        amplifier = next((net.split(".")[0] for net in nets if "." in net), None)
        if amplifier not in amplifiers:
            faults.append(f"{tokens[0]} is tied to no amplifier")
            continue
        amp_nets = dict(zip(amp_ports, amplifiers[amplifier]))
        for port, net in zip(replica_ports, nets):
            inner = core_to_amp.get(port)
            if inner is None:
                wanted = f"{amplifier}.{core_instance}.{port}"
            elif inner in amp_nets:
                wanted = amp_nets[inner]
            else:
                wanted = f"{amplifier}.{inner}"
            if net != wanted:
                faults.append(f"{tokens[0]}: port {port} on {net}, not {wanted}")
    return faults


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

def test_replicas_match_the_core():
    assert replica_faults(CORE, BENCH) == []


def test_replicas_sit_on_the_amplifiers_nets():
    assert hookup_faults(AMP, CORE, BENCH) == []


@pytest.mark.parametrize("changed_file, old, new, fault", [
    ("core", "XM1T    o1t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=94.5",
     "XM1T    o1t    vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=95", "xm1t: sizes"),
    ("core", "XMFCB   vout   vbc    fo ", "XMFCB   vout   vbc    fx ", "xmfcb: nets"),
    ("core", "XMOT    ot     vbn ", "XMOTX   ot     vbn ", "xmot has no device"),
    ("core", "\n.ends elacas_core",
     "\nXMNEW   ot     vbn    vss    vss  sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1 as=1 pd=1 ps=1\n.ends elacas_core",
     "xmnew (gate vbn) has no replica"),
    ("bench", "XM2T    o2t_copy   vbn_copy", "XM2T    o1t_copy   vbn_copy", "xm2t: nets"),
    ("bench", "Efo     fo_copy    0  fo ", "Efo     fo_copy    0  fd ", "fo_copy copies fd"),
])
def test_a_change_on_either_side_is_caught(tmp_path, changed_file, old, new, fault):
    source = CORE if changed_file == "core" else BENCH
    text = source.read_text()
    assert old in text
    changed = tmp_path / source.name
    changed.write_text(text.replace(old, new, 1))
    core, bench = (changed, BENCH) if changed_file == "core" else (CORE, changed)
    assert any(found.startswith(fault) for found in replica_faults(core, bench))


def test_a_replica_on_another_amplifiers_net_is_caught(tmp_path):
    text = BENCH.read_text()
    old = "xa130.xcore.od xa130.xcore.odc"
    assert old in text
    changed = tmp_path / "headroom.sp"
    changed.write_text(text.replace(old, "xa130.xcore.odc xa130.xcore.od", 1))
    assert any(found.startswith("xr130: port od") for found in hookup_faults(AMP, CORE, changed))


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(ValueError):
        replica_faults(CASES / "noise_setup.txt", BENCH)
    broken = tmp_path / "headroom.sp"
    broken.write_text(BENCH.read_text().replace("W=94.5 ", "W ", 1))
    with pytest.raises(ValueError):
        replica_faults(CORE, broken)
    with pytest.raises(FileNotFoundError):
        replica_faults(tmp_path / "absent.spice", BENCH)
