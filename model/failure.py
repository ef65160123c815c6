"""Read and write failure probability of the bitcell against supply, P = Phi(-mu/sigma)."""
import math
import os
import re

from model import spice

TEMPLATE = os.path.join(os.path.dirname(__file__), "..", "benches", "margins.sp")

SUPPLIES = (0.2, 0.5, 0.9, 1.0, 1.1, 1.2, 1.32)

# Mismatch terms of the kit: (instance parameter, name in the kit's file). Threshold and mobility
# scale with 1/sqrt(area), width and length are absolute.
TERMS = (("delvto", "delvto_mm"), ("factuo", "factuo_mm"), ("w", "dw_mm"), ("l", "dl_mm"))

# Each sensitivity is a forward difference over one sigma of its term. At tt and 1.0 V central
# differences moved no sigma by more than 1.3%, at twice the runs.
STEP_SIGMAS = 1.0

# The margins deck's figure lines, which the model's deck renames for every run.
RSNM_ECHO = 'echo "rsnm_mv = $&rsnm"'
WM_ECHO = 'echo "wm_mv = $&wm"'
# ngspice's process status for the CPU time, once at the end rather than after every run
STATUS_COMMAND = "shell cat /proc/$$/stat"

# The margins deck halts its write sweep at the flip. In one ngspice process a halted sweep leaves
# the following sweeps failing to converge, so the model's runs sweep to the end, which gives
# the same margin.
SKIPPED = (STATUS_COMMAND, "stop when", "delete all")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


# NUMBERS AND NETLISTS

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise spice.SimulationError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def kit_devices(lines, prefix):
    """Kit MOS instances among netlist lines: (PSP instance path, model, w, l, m)."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words if re.fullmatch(r"sg13_lv_[np]mos", word.lower())]
        if not models:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            w, l = spice_number(values["w"]), spice_number(values["l"])
        except KeyError as error:
            raise spice.SimulationError(f"{words[0]} has no {error.args[0]}") from error
        model = models[0].lower()
        path = f"n.{prefix}{words[0].lower()}.n{model}"
        found.append((path, model, w, l, spice_number(values.get("m", "1"))))
    return found


def subcircuit(text, name):
    """Lines inside .subckt NAME of a netlist."""
    inside = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = []
        elif words[0] == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(line)
    raise spice.SimulationError(f"no subcircuit {name} in the netlist")


def kit_models_folder(header):
    with open(header) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".lib" and words[1].endswith("cornerMOSlv.lib"):
                # mismatch in the header would make the nominal cell one random sample
                if words[-1].lower().endswith("_mismatch"):
                    raise spice.SimulationError(f"{header} loads {words[-1]}: the model needs the nominal cell")
                return os.path.dirname(words[1])
    raise spice.SimulationError(f"{header} loads no cornerMOSlv.lib")


def kit_mismatch(path):
    """The kit's mismatch coefficients, {name: value}, from its .param lines."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise spice.SimulationError(f"{path}: {error.strerror}") from error
    found = {}
    for match in re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE):
        found[match.group(1).lower()] = spice_number(match.group(2))
    return found


def device_sigmas(devices, coefficients):
    """One sigma for each device and term: {(path, term): (nominal, sigma)}."""
    sigmas = {}
    for path, model, w, l, m in devices:
        kit = model.replace("sg13_", "sg13g2_")
        area = m * l * w * 1e12
        for term, name in TERMS:
            key = f"{kit}_{name}"
            if key not in coefficients:
                raise spice.SimulationError(f"the kit's mismatch file has no {key}")
            coefficient = coefficients[key]
            nominal = {"delvto": 0.0, "factuo": 1.0, "w": w, "l": l}[term]
            sigma = coefficient / math.sqrt(area) if term in ("delvto", "factuo") else coefficient
            sigmas[(path, term)] = (nominal, sigma)
    return sigmas


# STATISTICS

def phi(x):
    return 0.5 * math.erfc(-x / math.sqrt(2))


def log10_phi_below(x):
    """log10 of Phi(-x), kept finite far into the tail."""
    if x < 30:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2)))
    series = 1 - 1 / x**2 + 3 / x**4 - 15 / x**6
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log(series)) / math.log(10)


def sigma_from_sensitivities(sensitivities):
    """sigma of a margin from each term's change per one sigma of that term."""
    return math.sqrt(sum(value * value for value in sensitivities))


def correlation(first, second):
    """Correlation of two linearised margins from their sensitivities to the same terms."""
    product = sum(a * b for a, b in zip(first, second))
    return product / (sigma_from_sensitivities(first) * sigma_from_sensitivities(second))


def lesser_of_two(mu1, sigma1, mu2, sigma2, rho):
    """Mean and sigma of min(X1, X2) for jointly Gaussian X1 and X2 (Clark's moments)."""
    theta = math.sqrt(max(sigma1**2 + sigma2**2 - 2 * rho * sigma1 * sigma2, 0.0))
    if theta == 0:
        return min(mu1, mu2), sigma1
    alpha = (mu2 - mu1) / theta
    density = math.exp(-alpha * alpha / 2) / math.sqrt(2 * math.pi)
    first = mu1 * phi(alpha) + mu2 * phi(-alpha) - theta * density
    second = ((mu1**2 + sigma1**2) * phi(alpha) + (mu2**2 + sigma2**2) * phi(-alpha)
              - (mu1 + mu2) * theta * density)
    return first, math.sqrt(max(second - first * first, 0.0))


def log10_either_below(mu1, sigma1, mu2, sigma2):
    """log10 of P(X1 < 0 or X2 < 0), the joint term dropped (the lobes are anti-correlated)."""
    logs = sorted((log10_phi_below(mu1 / sigma1), log10_phi_below(mu2 / sigma2)))
    return logs[1] + math.log10(1 + 10 ** (logs[0] - logs[1]))


# DECK

def read_template(path=TEMPLATE):
    """The margins deck split into its circuit lines and its control lines."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise spice.SimulationError(f"{path}: {error.strerror}") from error
    lowered = [line.strip().lower() for line in lines]
    try:
        start, stop = lowered.index(".control"), lowered.index(".endc")
    except ValueError as error:
        raise spice.SimulationError(f"{path} has no .control section") from error
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    control = lines[start + 1:stop]
    for echo in (RSNM_ECHO, WM_ECHO):
        if sum(line.strip() == echo for line in control) != 1:
            raise spice.SimulationError(f"{path} does not print its figure by '{echo}' once")
    return circuit, control


def tag(supply, path=None, term=None):
    name = f"v{round(supply * 1000)}"
    if path is None:
        return name
    return f"{name}_{path.split('.')[-2]}_{term}"


def runs(supplies, sigmas):
    """Every run of the deck: (tag, supply, alter or None)."""
    found = []
    for supply in supplies:
        found.append((tag(supply), supply, None))
        for (path, term), (nominal, sigma) in sigmas.items():
            value = nominal + STEP_SIGMAS * sigma
            found.append((tag(supply, path, term), supply, f"alter @{path}[{term}] = {value:.9g}"))
    return found


def deck(circuit, control, plan):
    """The margins circuit once, and its control lines once for every run of the plan."""
    body = list(circuit) + [".control"]
    for name, supply, alter in plan:
        body += ["destroy all", "setplot const", f"alterparam vdd = {supply}", "reset"]
        if alter:
            body.append(alter)
        for line in control:
            if line.strip() == RSNM_ECHO:
                body += [f'echo "rsnm_mv_{name} = $&rsnm"',
                         f'echo "lobe1_{name} = $&lobe1"', f'echo "lobe2_{name} = $&lobe2"']
            elif line.strip() == WM_ECHO:
                body.append(f'echo "wm_mv_{name} = $&wm"')
            elif not line.strip().startswith(SKIPPED):
                body.append(line)
    body += [STATUS_COMMAND, ".endc", ".end"]
    return "\n".join(body) + "\n"


def expected(plan):
    return [f"{figure}_{name}" for name, _, _ in plan for figure in ("rsnm_mv", "lobe1", "lobe2", "wm_mv")]


# MARGINS AND SIGMAS

def margins_at(figures, name):
    """Both read lobes and the write margin of one run, in mV."""
    lobes = [1000 * figures[f"lobe{side}_{name}"] / math.sqrt(2) for side in (1, 2)]
    if abs(min(lobes) - figures[f"rsnm_mv_{name}"]) > 1e-4 * max(10.0, abs(min(lobes))):
        raise spice.SimulationError(f"{name}: the read SNM is not the lesser lobe")
    return lobes[0], lobes[1], figures[f"wm_mv_{name}"]


def lost_before_write(write, supply):
    """The margins deck reads -vdd when the cell has lost its 1 before the wordline rises."""
    return abs(write + 1000 * supply) < 1e-3


def statistics(figures, supply, sigmas):
    """Nominal margins, their sigmas and the failure probabilities at one supply.

    A run whose cell lost its 1 to the low bitline before the wordline rose has no write margin
    to linearise: such runs are counted, and the write figures are left out at that supply.
    """
    nominal = margins_at(figures, tag(supply))
    sensitivities = ([], [], [])
    lost = int(lost_before_write(nominal[2], supply))
    for path, term in sigmas:
        moved = margins_at(figures, tag(supply, path, term))
        lost += lost_before_write(moved[2], supply)
        for index in range(3):
            sensitivities[index].append((moved[index] - nominal[index]) / STEP_SIGMAS)
    lobe_sigmas = [sigma_from_sensitivities(values) for values in sensitivities[:2]]
    rho = correlation(sensitivities[0], sensitivities[1])
    rsnm_mean, rsnm_sigma = lesser_of_two(nominal[0], lobe_sigmas[0], nominal[1], lobe_sigmas[1], rho)
    values = {
        "rsnm_mu_mv": min(nominal[0], nominal[1]),
        "rsnm_mean_mv": rsnm_mean,
        "rsnm_sigma_mv": rsnm_sigma,
        "rsnm_lobe_sigma_mv": max(lobe_sigmas),
        "rsnm_lobe_rho": rho,
        "log10_p_read_fail": log10_either_below(nominal[0], lobe_sigmas[0], nominal[1], lobe_sigmas[1]),
        "wm_lost_runs": lost,
    }
    if not lost:
        wm_sigma = sigma_from_sensitivities(sensitivities[2])
        values.update({"wm_mu_mv": nominal[2], "wm_sigma_mv": wm_sigma,
                       "log10_p_write_fail": log10_phi_below(nominal[2] / wm_sigma)})
    return values, tuple(lobe_sigmas)


def supply_label(supply):
    """0.9 -> 0v9, 1.32 -> 1v32."""
    text = f"{supply:.2f}"
    if text.endswith("0"):
        text = text[:-1]
    return text.replace(".", "v")


def figures(where, supplies=SUPPLIES):
    circuit, control = read_template()
    folder = kit_models_folder(where["header"])
    coefficients = kit_mismatch(os.path.join(folder, "sg13g2_moslv_mismatch.lib"))
    with open(where["netlist"]) as handle:
        devices = kit_devices(subcircuit(handle.read(), "bitcell"), "xdut.")
    sigmas = device_sigmas(devices, coefficients)
    plan = runs(supplies, sigmas)
    result = spice.run("failure_margins", deck(circuit, control, plan), expected(plan), where, timeout_s=1800)
    found = {}
    for supply in supplies:
        values, _ = statistics(result, supply, sigmas)
        label = supply_label(supply)
        for name, value in values.items():
            found[f"{name}_{label}"] = value
    return found
