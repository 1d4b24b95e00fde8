"""Event-driven ngspice view of the synthesised control block, cell for cell.

Writes build/rtl/tropa_ctrl_evt.spice from build/rtl/tropa_ctrl.spice (Yosys's netlist of
sky130_fd_sc_hd cells): the same subcircuit, ports, instances and nets, with each cell's
transistors replaced by XSPICE digital primitives whose logic is read from the kit's Liberty
(each output pin's function, each flop's clocked_on, next_state, clear and preset). The
pins enter through adc_bridge at half the 1.8 V rail, and every output leaves through a pair of
switches from vdd and to vss, of about a buf_2's output resistance, so that its current
comes from the block's own supply.

The whole-amplifier transients through the control block (dc and tx) include this view: the
121 cells in transistors made those runs five to ten times longer, while the logic's function
is what they need. The transistor netlist stays the view of the ctrl bench, and the
control block's timing is the flow's.

usage: python3 rtl/evt_view.py NETLIST LIBERTY CELLS_SPICE OUT
"""

import re
import sys

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


def group_body(text, start):
    """Text between the brace that follows start and its match."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[i + 1:j]
    raise ValueError("unbalanced braces in the Liberty")


def subgroups(body, kind):
    """(name, body) of each direct subgroup `kind ("name") { ... }` of body."""
    out = []
    pos = 0
    pattern = re.compile(r'\b%s\s*\(([^)]*)\)\s*\{' % kind)
    while True:
        m = pattern.search(body, pos)
        if not m:
            return out
        inner = group_body(body, m.start())
        out.append((m.group(1).strip().strip('"'), inner))
        pos = m.end() + len(inner)


def attribute(body, name):
    m = re.search(r'(?<![A-Za-z_])%s\s*:\s*"([^"]*)"' % name, body)
    return m.group(1) if m else None


def liberty_cells(text, names):
    """{cell: {"inputs": [...], "outputs": {pin: function}, "ff": {...} or None}}."""
    cells = {}
    for name in names:
        m = re.search(r'\bcell\s*\(\s*"%s"\s*\)' % re.escape(name), text)
        if not m:
            raise SystemExit("evt_view: %s is not in the Liberty" % name)
        body = group_body(text, m.start())
        ff = None
        for _, ffbody in subgroups(body, "ff"):
            ff = {k: attribute(ffbody, k) for k in ("clocked_on", "next_state", "clear", "preset")}
        inputs, outputs = [], {}
        for pin, pbody in subgroups(body, "pin"):
            if pin in SUPPLY_PINS:
                continue
            direction = re.search(r'direction\s*:\s*"?(\w+)', pbody).group(1)
            if direction == "input":
                inputs.append(pin)
            elif direction == "output":
                function = attribute(pbody, "function")
                if function is None:
                    raise SystemExit("evt_view: %s.%s has no function" % (name, pin))
                outputs[pin] = function
            else:
                raise SystemExit("evt_view: %s.%s is %s" % (name, pin, direction))
        cells[name] = {"inputs": inputs, "outputs": outputs, "ff": ff}
    return cells


def parse_function(expr):
    """A Liberty boolean function as a callable of a {pin: bool} mapping.

    Grammar: or := xor ('|' or '+' xor)*; xor := and ('^' and)*; and := unary (('&' or '*' or
    juxtaposition) unary)*; unary := '!' unary | primary "'"*; primary := NAME | 0 | 1 | '(' or ')'.
    """
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!&|^()'+*]", expr)
    if "".join(tokens) != re.sub(r"\s+", "", expr):
        raise ValueError("unparsed characters in %r" % expr)
    pos = [0]

    def peek():
        return tokens[pos[0]] if pos[0] < len(tokens) else None

    def take():
        pos[0] += 1
        return tokens[pos[0] - 1]

    def p_or():
        terms = [p_xor()]
        while peek() in ("|", "+"):
            take()
            terms.append(p_xor())
        return terms[0] if len(terms) == 1 else (lambda v: any(t(v) for t in terms))

    def p_xor():
        terms = [p_and()]
        while peek() == "^":
            take()
            terms.append(p_and())
        return terms[0] if len(terms) == 1 else (lambda v: sum(t(v) for t in terms) % 2 == 1)

    def p_and():
        terms = [p_unary()]
        while peek() is not None and (peek() in ("&", "*", "!", "(") or re.match(r"\w", peek())):
            if peek() in ("&", "*"):
                take()
            terms.append(p_unary())
        return terms[0] if len(terms) == 1 else (lambda v: all(t(v) for t in terms))

    def p_unary():
        if peek() == "!":
            take()
            inner = p_unary()
            return lambda v: not inner(v)
        term = p_primary()
        while peek() == "'":
            take()
            term = (lambda t: lambda v: not t(v))(term)
        return term

    def p_primary():
        tok = take()
        if tok == "(":
            inner = p_or()
            if take() != ")":
                raise ValueError("unbalanced parentheses in %r" % expr)
            return inner
        if tok in ("0", "1"):
            return lambda v, c=(tok == "1"): c
        if re.match(r"[A-Za-z_]", tok):
            return lambda v, n=tok: bool(v[n])
        raise ValueError("unexpected %r in %r" % (tok, expr))

    f = p_or()
    if pos[0] != len(tokens):
        raise ValueError("trailing tokens in %r" % expr)
    return f


def lut(function, inputs):
    """d_lut table_values: entry k holds the output for inputs whose bit i of k is input i."""
    f = parse_function(function)
    return "".join("1" if f({p: (k >> i) & 1 for i, p in enumerate(inputs)}) else "0"
                   for k in range(1 << len(inputs)))


def cell_pins(text):
    """{cell: [pins in the order of its SPICE subcircuit]} from the kit's cell netlists."""
    pins = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        pins[m.group(1)] = m.group(2).split()
    return pins


def net(name):
    return "d_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def lut_model(models, function, inputs):
    """The name of the d_lut model of function over inputs, added to models once for each table."""
    table = lut(function, inputs)
    key = "evt_lut_%s" % table
    models[key] = ".model %s d_lut(table_values=\"%s\" rise_delay=50p fall_delay=50p input_load=1e-15)" % (key, table)
    return key


def write_view(netlist, cells, pins_of):
    lines = netlist.splitlines()
    head = next(i for i, line in enumerate(lines) if line.upper().startswith(".SUBCKT"))
    ports = lines[head].split()[2:]
    instances = [line.split() for line in lines[head + 1:]
                 if line and line[0] in "Xx"]
    driven, read = set(), set()
    body = []
    models = {}
    for inst in instances:
        name, nodes, cell = inst[0], inst[1:-1], inst[-1]
        info, order = cells[cell], pins_of[cell]
        if len(order) != len(nodes):
            raise SystemExit("evt_view: %s has %d nodes for %d pins" % (name, len(nodes), len(order)))
        at = dict(zip(order, nodes))
        for pin in info["inputs"]:
            read.add(at[pin])
        ff = info["ff"]
        if ff:
            # a flop: clocked on one pin's rising edge, its next state from a pin or a table, clear and
            # preset active high after inversion, its outputs the state or its complement
            if not re.fullmatch(r"\w+", ff["clocked_on"] or ""):
                raise SystemExit("evt_view: %s's clocked_on is %r" % (cell, ff["clocked_on"]))
            if not ff["next_state"]:
                raise SystemExit("evt_view: %s has no next_state" % cell)
            setres = []
            for key in ("preset", "clear"):
                value = ff[key]
                if value is None:
                    setres.append("NULL")
                    continue
                m = re.fullmatch(r"!\s*(\w+)", value) or re.fullmatch(r"(\w+)", value)
                if not m:
                    raise SystemExit("evt_view: %s's %s is %r" % (cell, key, value))
                pin_net = net(at[m.group(1)])
                if value.startswith("!"):
                    inv = "%s_%s" % (name.lower(), key)
                    body.append("a%s_n %s %s evt_inv" % (inv, pin_net, "d_" + inv))
                    setres.append("d_" + inv)
                else:
                    setres.append(pin_net)
            state = "d_%s_iq" % name.lower()
            state_n = "d_%s_iqn" % name.lower()
            if re.fullmatch(r"\w+", ff["next_state"]):
                data = net(at[ff["next_state"]])
            else:
                # a next state of several pins, an enable flop's say, is a lookup table ahead of D whose
                # inputs are those pins and the flop's own state
                names = sorted(set(re.findall(r"[A-Za-z_]\w*", ff["next_state"])))
                unknown = [n for n in names if n not in info["inputs"] and n != "IQ"]
                if unknown:
                    raise SystemExit("evt_view: %s's next_state names %s" % (cell, ", ".join(unknown)))
                key = lut_model(models, ff["next_state"], names)
                data = "d_%s_next" % name.lower()
                body.append("a%s_next [ %s ] %s %s" % (
                    name.lower(), " ".join(state if n == "IQ" else net(at[n]) for n in names), data, key))
            body.append("a%s %s %s %s %s %s %s evt_dff" % (
                name.lower(), data, net(at[ff["clocked_on"]]), setres[0], setres[1], state, state_n))
            for pin, function in info["outputs"].items():
                f = re.sub(r"\s+", "", function)
                if f == "IQ":
                    src = state
                elif f in ("IQ_N", "!IQ"):
                    src = state_n
                else:
                    raise SystemExit("evt_view: %s.%s is %r" % (cell, pin, function))
                body.append("a%s_%s %s %s evt_buf" % (name.lower(), pin.lower(), src, net(at[pin])))
                driven.add(at[pin])
        else:
            for pin, function in info["outputs"].items():
                key = lut_model(models, function, info["inputs"])
                body.append("a%s_%s [ %s ] %s %s" % (
                    name.lower(), pin.lower(), " ".join(net(at[p]) for p in info["inputs"]),
                    net(at[pin]), key))
                driven.add(at[pin])
    supplies = {"vdd", "vss"}
    inputs = [p for p in ports if p not in supplies and p in read and p not in driven]
    outputs = [p for p in ports if p not in supplies and p in driven]
    unknown = [p for p in ports if p not in supplies and p not in inputs and p not in outputs]
    if unknown:
        raise SystemExit("evt_view: ports neither read nor driven: %s" % ", ".join(unknown))
    top = lines[head].split()[1]
    out = ["* GENERATED by rtl/evt_view.py from Yosys's netlist and the kit's Liberty; do not edit",
           "* event-driven view of %s, cell for cell: the same ports and nets, each cell's logic" % top,
           "* from its Liberty function, the pins through bridges at half the 1.8 V rail",
           lines[head]]
    for p in inputs:
        out.append("aadc_%s [ %s ] [ %s ] evt_adc" % (net(p)[2:], p, net(p)))
    out.extend(body)
    for p in outputs:
        # each output as a buf_2 would drive it: a switch from vdd and one to vss, about 1 kohm on
        tag = net(p)[2:]
        out.append("adac_%s [ %s ] [ lvl_%s ] evt_dac" % (tag, net(p), tag))
        out.append("sup_%s vdd %s lvl_%s vss evt_up" % (tag, p, tag))
        out.append("sdn_%s %s vss vss lvl_%s evt_dn" % (tag, p, tag))
    out.append(".model evt_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)")
    out.append(".model evt_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)")
    out.append(".model evt_up sw(vt=0.5 vh=0.1 ron=1k roff=1g)")
    out.append(".model evt_dn sw(vt=-0.5 vh=0.1 ron=1k roff=1g)")
    out.append(".model evt_inv d_inverter(rise_delay=10p fall_delay=10p)")
    out.append(".model evt_buf d_buffer(rise_delay=10p fall_delay=10p)")
    out.append(".model evt_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p ic=0)")
    out.extend(sorted(models.values()))
    out.append(".ENDS %s" % top)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    netlist = open(argv[1]).read()
    used = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist)))
    cells = liberty_cells(open(argv[2]).read(), used)
    pins_of = cell_pins(open(argv[3]).read())
    missing = [c for c in used if c not in pins_of]
    if missing:
        raise SystemExit("evt_view: no SPICE subcircuit for %s" % ", ".join(missing))
    with open(argv[4], "w") as fh:
        fh.write(write_view(netlist, cells, pins_of))


if __name__ == "__main__":
    main(sys.argv)
