#------------------------------------------------------------------------------
# gate_coupling.py  Wiring capacitance of the held gates in an extraction
#------------------------------------------------------------------------------
import argparse
import collections

GATES = ["gap", "gan", "gbp", "gbn"]


def read_caps(path):
    caps = collections.defaultdict(float)
    for line in open(path):
        tok = line.split()
        if not tok or not tok[0].lower().startswith("c") or len(tok) < 4:
            continue
        a, b = sorted(tok[1:3])
        caps[a, b] += float(tok[3]) * 1e15
    return caps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/pex/si_int2.spice")
    parser.add_argument("--top", type=int, default=8, help="largest couplings listed")
    parser.add_argument("--min", type=float, default=0.1, help="fF, smallest listed")
    args = parser.parse_args()
    caps = read_caps(args.netlist)
    nets = {n for pair in caps for n in pair}

    rows = {}
    for gate in GATES:
        ground, signal = 0.0, {}
        for (a, b), c in caps.items():
            if gate not in (a, b):
                continue
            other = b if a == gate else a
            if other == "vss":
                ground += c
            else:
                signal[other] = signal.get(other, 0.0) + c
        rows[gate] = (ground, signal)

    print("%-5s %9s %9s %9s  %s" % ("gate", "vss fF", "signal fF", "total fF", "largest couplings, fF"))
    for gate in GATES:
        ground, signal = rows[gate]
        big = sorted(signal.items(), key=lambda kv: -kv[1])
        shown = ", ".join("%s %.2f" % kv for kv in big[:args.top] if kv[1] >= args.min)
        print("%-5s %9.1f %9.2f %9.1f  %s" % (gate, ground, sum(signal.values()),
                                            ground + sum(signal.values()), shown))

    # coupling to both folding nodes: only the difference acts on a differential state
    print("\n%-5s %8s %8s %8s" % ("gate", "xm_fp", "xm_fn", "diff"))
    for gate in GATES:
        signal = rows[gate][1]
        fp, fn = signal.get("xm_fp", 0.0), signal.get("xm_fn", 0.0)
        print("%-5s %8.2f %8.2f %+8.2f" % (gate, fp, fn, fp - fn))

    # p/n asymmetry of each coupling
    print("\nasymmetry p - n, fF (pairs gap/gan, gbp/gbn; partner nets swapped p<->n)")
    for p, n in (("gap", "gan"), ("gbp", "gbn")):
        sp, sn = rows[p][1], rows[n][1]
        diffs = {}
        for net, c in sp.items():
            mate = mirror(net, nets)
            diffs[net] = c - sn.get(mate, 0.0)
        for net, c in sn.items():
            if mirror(net, nets) not in sp:
                diffs[mirror(net, nets)] = -c
        big = sorted(diffs.items(), key=lambda kv: -abs(kv[1]))
        print("%s/%s vss %+.1f: %s" % (p, n, rows[p][0] - rows[n][0],
                                     ", ".join("%s %+.2f" % kv for kv in big[:args.top]
                                               if abs(kv[1]) >= args.min)))


def mirror(net, nets):
    """Partner of a net on the other half (gap <-> gan), else the net itself."""
    swaps = {"gap": "gan", "gan": "gap", "gbp": "gbn", "gbn": "gbp"}
    if net in swaps:
        return swaps[net]
    for p, n in (("p", "n"), ("n", "p")):
        if net.endswith(p) and net[:-1] + n in nets:
            return net[:-1] + n
    return net


if __name__ == "__main__":
    main()
