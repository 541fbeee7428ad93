#!/usr/bin/env python3
"""Supply rejection of each gursk block."""

import argparse
import math
import os
import re
import sys

from model_bench import FAILURE_SIGNS, environment, run_deck
from model_fit import FitError, figures

TOP = "spice/gursk.spice"
TOP_NAME = "gursk"
SPLIT_NAME = "gursk_split"
SUPPLY = "vdd"
SHARED = "top"
ALL = "all"
FREQUENCY = "100k"
SUM_LIMIT_PCT = 1.0
BENCH_NODES = {"vin": "vin", "vout": "vout", "vref": "vref", "sel0": "sel0", "sel1": "sel1",
               "sel2": "sel2", "vdd": "vdd", "vss": "0"}

class SplitError(Exception):
    pass


def words_of(text):
    text = re.split(r"\s\$|;", " " + text)[0]
    return re.sub(r"\s*=\s*", "=", text).lower().split()


def statements(text):
    """Physical lines of a netlist grouped into statements, each with its words in lower case."""
    grouped = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and grouped and grouped[-1][1]:
            grouped[-1][0].append(raw)
            grouped[-1][1].extend(words_of(stripped[1:]))
        elif not stripped or stripped.startswith("*"):
            grouped.append(([raw], []))
        else:
            grouped.append(([raw], words_of(stripped)))
    return grouped


def port_count(words):
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return index
    return len(words)


def subcircuit_ports(text):
    """Ports of each subcircuit that a netlist defines."""
    ports = {}
    for _, words in statements(text):
        if len(words) > 1 and words[0] == ".subckt":
            rest = words[2:]
            ports[words[1]] = rest[:port_count(rest)]
    return ports


def instance_nodes(words):
    """Nodes and subcircuit of an instance statement."""
    end = port_count(words)
    if end < 3:
        raise SplitError(f"instance {words[0]} has no nodes or no subcircuit")
    return words[1:end - 1], words[end - 1]


def rewrite_top(text, known, top=TOP_NAME):
    """Move each instance's vdd pins onto a supply node of its own.

    Returns the new subcircuit's text, the top's ports, the blocks in their order and whether
    any other device of the top level still sits on vdd.
    """
    output, ports, extra, blocks = [], None, [], []
    shared = closed = False
    for lines, words in statements(text):
        if ports is None:
            if len(words) > 1 and words[0] == ".subckt" and words[1] == top:
                rest = words[2:]
                ports, extra = rest[:port_count(rest)], rest[port_count(rest):]
            continue
        if not words:
            output.extend(lines)
            continue
        if words[0] == ".ends":
            closed = True
            break
        if words[0] == ".subckt":
            raise SplitError(f"{top} holds a subcircuit definition of its own")

        # Split the supply of an instance on vdd, and note other devices on it
        if words[0].startswith("x"):
            nodes, cell = instance_nodes(words)
            if cell in known and len(known[cell]) != len(nodes):
                raise SplitError(f"instance {words[0]} gives {len(nodes)} nodes to {cell}, "
                                 f"which has {len(known[cell])} ports")
            if SUPPLY in nodes:
                block = words[0][1:]
                if not re.fullmatch(r"[a-z_]\w*", block) or block in (SHARED, ALL):
                    raise SplitError(f"instance {words[0]} makes no figure name")
                if block in blocks:
                    raise SplitError(f"instance {words[0]} appears twice")
                blocks.append(block)
                split = [f"{SUPPLY}_{block}" if node == SUPPLY else node for node in nodes]
                output.append(" ".join([words[0], *split, *words[len(nodes) + 1:]]))
                continue
        elif not words[0].startswith(".") and SUPPLY in words[1:]:
            shared = True
        output.extend(lines)

    # Check what the top level holds
    if ports is None:
        raise SplitError(f"no subcircuit {top}")
    if not closed:
        raise SplitError(f"subcircuit {top} has no .ends")
    if SUPPLY not in ports:
        raise SplitError(f"subcircuit {top} has no {SUPPLY} port")
    if not blocks:
        raise SplitError(f"no instance of {top} sits on {SUPPLY}")
    head = [".subckt", SPLIT_NAME, *ports, *(f"{SUPPLY}_{block}" for block in blocks), *extra]
    return "\n".join([" ".join(head), *output, f".ends {SPLIT_NAME}"]) + "\n", ports, blocks, shared


def source(share):
    return SUPPLY if share == SHARED else f"{SUPPLY}_{share}"


def deck_body(ports, blocks, shared):
    """Deck of tb/psrr.sp with a supply source for each block, and one AC run for each."""
    # Match the top level's ports to the bench's nodes
    unknown = [port for port in ports if port not in BENCH_NODES]
    if unknown:
        raise SplitError(f"the bench has no node for the top level's ports {', '.join(unknown)}")
    missing = [port for port in BENCH_NODES if port not in ports]
    if missing:
        raise SplitError(f"the top level has no ports {', '.join(missing)}")

    # Write the sources and the circuit
    shares = blocks + [SHARED] * shared
    lines = [f"* gursk supply split at {FREQUENCY}Hz, code 4", "", "* Supplies, one a block",
             f"{SUPPLY} {SUPPLY} 0 dc {{vdd}} ac 0"]
    lines += [f"{source(block)} {source(block)} 0 dc {{vdd}} ac 0" for block in blocks]
    lines += ["", "* Code 4", "vs0 s0 0 0", "vs1 s1 0 0", "vs2 s2 0 {vdd}",
              "rs0 s0 sel0 1k", "rs1 s1 sel1 1k", "rs2 s2 sel2 1k", "",
              "* Source, 1 kohm, and load", "vsig src 0 dc 1.0 ac 0", "rsrc src vin 1k",
              " ".join(["xdut", *(BENCH_NODES[port] for port in ports),
                        *(source(block) for block in blocks), SPLIT_NAME]),
              "cload vout 0 2p", "", ".control", "set num_threads=1", "set numdgt=12",
              "save v(vref) v(vout)", "", "* Centre the source on vref", "op", "let vr = v(vref)",
              "alter vsig dc = vr"]

    # One supply at a time, then all together
    runs = [(share, [share]) for share in shares] + [(ALL, [SHARED, *blocks])]
    for name, driven in runs:
        lines += ["", f"* AC on {', '.join(source(share) for share in driven)}"]
        lines += [f"alter @{source(share)}[acmag] = 1" for share in driven]
        lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"let re_{name} = real(v(vout))", f"let im_{name} = imag(v(vout))",
                  f"print re_{name}", f"print im_{name}"]
        if name != ALL:
            lines += [f"alter @{source(share)}[acmag] = 0" for share in driven]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_outputs(log, shares):
    """Complex vout of each share's run and of the run with every supply."""
    # Check a log that was read alone as run_deck checks the ones it runs
    for line in log.splitlines():
        if any(sign in line.lower() for sign in FAILURE_SIGNS):
            raise SplitError(f"ngspice: {line.strip()}")
    try:
        found = figures(log)
    except FitError as error:
        raise SplitError(f"ngspice printed {error}")
    outputs = {}
    for name in [*shares, ALL]:
        parts = []
        for part in ("re", "im"):
            key = f"{part}_{name}"
            if key not in found:
                raise SplitError(f"ngspice printed no {key}")
            if not math.isfinite(found[key]):
                raise SplitError(f"ngspice printed {key} = {found[key]}")
            parts.append(found[key])
        outputs[name] = complex(*parts)
        if outputs[name] == 0:
            raise SplitError(f"vout is zero with AC on {name}; its supply drives nothing")
    return outputs


def rejection_db(output):
    return -20 * math.log10(abs(output))


def largest_share(outputs):
    shares = [name for name in outputs if name != ALL]
    return max(shares, key=lambda name: abs(outputs[name]))


def sum_error_pct(outputs):
    total = sum(value for name, value in outputs.items() if name != ALL)
    return 100 * abs(total - outputs[ALL]) / abs(outputs[ALL])


def simulate(root, env):
    folder = os.path.abspath(env["SIGNOFF_DIR"])

    # Check the inputs
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise SplitError(f"{name} names no file: {env[name]}")
    init = os.environ.get("SPICE_USERINIT_DIR", "")
    if not os.path.isfile(os.path.join(init, ".spiceinit")):
        raise SplitError(f"no .spiceinit in SPICE_USERINIT_DIR ({init or 'unset'})")
    top = os.path.join(root, TOP)
    if not os.path.isfile(top):
        raise SplitError(f"no top level {top}")

    # Rewrite the top level
    with open(env["SIGNOFF_NETLIST"]) as handle:
        known = subcircuit_ports(handle.read())
    with open(top) as handle:
        text, ports, blocks, shared = rewrite_top(handle.read(), known)
    split = os.path.join(folder, f"{SPLIT_NAME}.spice")
    with open(split, "w") as handle:
        handle.write(text)
    print(f"psrr_split: {len(blocks)} blocks on their own supplies: {', '.join(blocks)}", flush=True)
    if shared:
        print(f"psrr_split: other devices of {TOP} on {SUPPLY} make the share {SHARED}", flush=True)

    # Run the deck
    includes = [os.path.abspath(env["SIGNOFF_HEADER"]), os.path.abspath(env["SIGNOFF_NETLIST"]), split]
    log = run_deck(folder, "psrr_split", f"* gursk supply split at {FREQUENCY}Hz", includes,
                   deck_body(ports, blocks, shared), label="psrr_split")
    return read_outputs(log, blocks + [SHARED] * shared)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        outputs = simulate(os.getcwd(), environment())
    except (SplitError, FitError, OSError) as error:
        print(f"psrr_split: {error}", file=sys.stderr)
        return 1

    # Report each share, the whole and the sum check
    for name, output in outputs.items():
        print(f"{name}_db = {rejection_db(output):.4f}")
    error = sum_error_pct(outputs)
    print(f"sum_error_pct = {error:.4g}")
    largest = largest_share(outputs)
    print(f"psrr_split: largest share from {largest}, {rejection_db(outputs[largest]):.2f} dB")
    if error > SUM_LIMIT_PCT:
        print(f"psrr_split: the shares add up to within {error:.3g}% of the whole, "
              f"not {SUM_LIMIT_PCT:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
