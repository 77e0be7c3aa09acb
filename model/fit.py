"""Equations of the real-number model of Ramflat and their fit to block simulations.

The model follows the cell: V_BE of Q1 from the pnp's saturation-current law at
the PTAT current, the PTAT term V_T ln 24 scaled by R_A/R1 with the two
materials' TCs, the scale G, the ladder's step law and the amplifier's own
offset with its line sensitivity. model/ramflat.sv holds the same equations.
"""

import math

# the trim's own checks of a simulation's numbers, and its code count
from trim.arithmetic import CODES, MIDDLE, finite
from trim.arithmetic import BadReading as BadData

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T_REF_C = 27.0
T_NOM_C = 30.0
LN_RATIO = math.log(24)

# kit TCs of the bodies (tnom 30 C)
PO_TC = (0.514e-3, 1.22e-6)
ND_TC = (1.422e-3, 0.657e-6)

# R_g over R1 as drawn in bgr_core (4.71 and 16.45 kohm, both res_high_po)
RG_R1 = 4.71 / 16.45

# junction leakage of the nd sections: the kit's pw2nd diode law, scaled to 125 C
LEAK_EG = 1.05
LEAK_XTI = 2
LEAK_N = 1.2928
T_HOT_C = 125.0

# the pnp bench forces this emitter current at 27 C, PTAT
PNP_CURRENT_A = 5e-6

PARAMETERS = ("IS_LN", "XTI", "EG", "G", "RA_R1", "SHARE_ND", "STEP_MV", "BOW",
              "TRIM_SHARE_ND", "LEAK_MV", "OS_MV", "OS_TC1", "OS_TC2", "LINE_MV", "VDD_NOM")


def material(tc, temp_c):
    x = temp_c - T_NOM_C
    return 1 + tc[0] * x + tc[1] * x * x


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + KELVIN)


def leakage(temp_c):
    """Junction leakage of the nd against its value at 125 C."""
    t, hot = temp_c + KELVIN, T_HOT_C + KELVIN
    return (t / hot) ** (LEAK_XTI / LEAK_N) * math.exp(LEAK_EG / (LEAK_N * BOLTZMANN_OVER_Q) * (1 / hot - 1 / t))


def log_saturation_current(p, temp_c):
    """ln I_S(T) = ln I_S0 + XTI ln(T/T0) + (EG/k)(1/T0 - 1/T)."""
    t, t0 = temp_c + KELVIN, T_REF_C + KELVIN
    return p["IS_LN"] + p["XTI"] * math.log(t / t0) + p["EG"] / BOLTZMANN_OVER_Q * (1 / t0 - 1 / t)


def branch_current(temp_c):
    """ΔV_BE / R1: PTAT, divided by the poly TC of R1."""
    ratio = (temp_c + KELVIN) / (T_REF_C + KELVIN)
    return PNP_CURRENT_A * ratio * material(PO_TC, T_REF_C) / material(PO_TC, temp_c)


def vbe(p, temp_c, current=None):
    current = branch_current(temp_c) if current is None else current
    return thermal_voltage(temp_c) * (math.log(current) - log_saturation_current(p, temp_c))


def trim_share(share, temp_c):
    """(R_nd + R_po) / R1 over its value at T0, for a given nd share."""
    def ratio(temp):
        return (share * material(ND_TC, temp) + (1 - share) * material(PO_TC, temp)) / material(PO_TC, temp)
    return ratio(temp_c) / ratio(T_REF_C)


def law_mv(p, code):
    """The ladder's step law at 27 C: VREF(code) - VREF(32)."""
    offset = code - MIDDLE
    return p["STEP_MV"] * offset * (1 + p["BOW"] * offset)


def trim_mv(p, temp_c, code):
    ptat = (temp_c + KELVIN) / (T_REF_C + KELVIN)
    return law_mv(p, code) * ptat * trim_share(p["TRIM_SHARE_ND"], temp_c)


def core_vref(p, temp_c, code=MIDDLE):
    """VREF of the core with an ideal amplifier."""
    ptat_v = thermal_voltage(temp_c) * LN_RATIO
    share = p["SHARE_ND"]
    ra_r1 = p["RA_R1"] * (share * material(ND_TC, temp_c) + (1 - share) * material(PO_TC, temp_c)) / material(PO_TC, temp_c)
    vbg = vbe(p, temp_c) + ra_r1 * ptat_v
    return p["G"] * vbg + 2 * RG_R1 * ptat_v + (trim_mv(p, temp_c, code) + p["LEAK_MV"] * leakage(temp_c)) * 1e-3


def amplifier_mv(p, temp_c, vdd):
    """VREF moved by the amplifier's own offset and by the supply."""
    x = temp_c - T_REF_C
    return p["OS_MV"] + p["OS_TC1"] * x + p["OS_TC2"] * x * x + p["LINE_MV"] * (vdd - p["VDD_NOM"])


def vref(p, temp_c, vdd, code):
    return core_vref(p, temp_c, code) + amplifier_mv(p, temp_c, vdd) * 1e-3


def solve(rows, values):
    """Least squares by the normal equations, with partial pivoting."""
    size = len(rows[0])
    if len(rows) < size or len(values) != len(rows):
        raise BadData(f"{len(rows)} points cannot fit {size} parameters")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise BadData("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for r in range(size):
            if r != column:
                factor = matrix[r][column] / matrix[column][column]
                matrix[r] = [a - factor * b for a, b in zip(matrix[r], matrix[column])]
                vector[r] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def fit_pnp(temps_c, vbe_v):
    """IS_LN, XTI and EG from V_BE of the pnp alone at PNP_CURRENT_A, PTAT.

    V_BE/V_T = ln I - ln I_S0 - XTI ln(T/T0) - (EG/k)(1/T0 - 1/T) is linear in the three.
    """
    temps = finite(temps_c, what="pnp temperatures")
    volts = finite(vbe_v, len(temps), "pnp V_BE")
    t0 = T_REF_C + KELVIN
    rows, values = [], []
    for temp, volt in zip(temps, volts):
        t = temp + KELVIN
        current = PNP_CURRENT_A * t / t0
        rows.append([1.0, math.log(t / t0), (1 / t0 - 1 / t) / BOLTZMANN_OVER_Q])
        values.append(math.log(current) - volt / thermal_voltage(temp))
    is_ln, xti, eg = solve(rows, values)
    return {"IS_LN": is_ln, "XTI": xti, "EG": eg}


def fit_core(p, temps_c, vref_v):
    """G, RA_R1 and SHARE_ND from the core at code 32 with an ideal amplifier.

    VREF = G V_BE + V_T ln 24 (G R_A/R1 + 2 R_g/R1), with R_A/R1 split into an nd part
    and a poly part, is linear in G, G R_nd/R1 and G R_po/R1 once R_g/R1 is the drawn ratio.
    """
    temps = finite(temps_c, what="core temperatures")
    volts = finite(vref_v, len(temps), "core VREF")
    rows, values = [], []
    for temp, volt in zip(temps, volts):
        ptat_v = thermal_voltage(temp) * LN_RATIO
        nd = material(ND_TC, temp) / material(PO_TC, temp)
        rows.append([vbe(p, temp), ptat_v * nd, ptat_v, leakage(temp) * 1e-3])
        values.append(volt - 2 * RG_R1 * ptat_v)
    gain, nd_part, po_part, leak = solve(rows, values)
    ra_r1 = (nd_part + po_part) / gain
    return {"G": gain, "RA_R1": ra_r1, "SHARE_ND": nd_part / gain / ra_r1, "LEAK_MV": leak}


def fit_law(vref_by_code):
    """STEP_MV and BOW from VREF at every code, 27 C."""
    volts = finite(vref_by_code, CODES, "VREF against code")
    rows, values = [], []
    for code, volt in enumerate(volts):
        offset = code - MIDDLE
        if offset:
            rows.append([offset, offset * offset])
            values.append((volt - volts[MIDDLE]) * 1e3)
    step, curve = solve(rows, values)
    return {"STEP_MV": step, "BOW": curve / step}


def fit_trim_share(p, temps_c, shifts_mv_by_code):
    """TRIM_SHARE_ND: the nd share that the trim step follows over temperature.

    shifts_mv_by_code maps an end code to VREF(code) - VREF(32) at every temperature.
    The share is found by a golden-section search, because the trim term is a ratio in it.
    """
    temps = finite(temps_c, what="trim temperatures")
    cases = [(code, finite(shifts, len(temps), f"trim shift at code {code}")) for code, shifts in shifts_mv_by_code.items()]

    def misfit(share):
        trial = dict(p, TRIM_SHARE_ND=share)
        return sum((trim_mv(trial, temp, code) - shift) ** 2 for code, shifts in cases for temp, shift in zip(temps, shifts))

    low, high = -2.0, 4.0
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if misfit(left) < misfit(right):
            high = right
        else:
            low = left
    share = (low + high) / 2
    if not 0.99 * -2.0 < share < 0.99 * 4.0:
        raise BadData(f"the trim's nd share runs to the end of its search ({share:.3f})")
    return {"TRIM_SHARE_ND": share}


def fit_offset(temps_c, offsets_mv, line_mv_per_v, vdd_nom):
    """The amplifier's offset at VREF against temperature, and its line sensitivity."""
    temps = finite(temps_c, what="amplifier temperatures")
    offsets = finite(offsets_mv, len(temps), "amplifier offset")
    rows = [[1, temp - T_REF_C, (temp - T_REF_C) ** 2] for temp in temps]
    offset, tc1, tc2 = solve(rows, offsets)
    return {"OS_MV": offset, "OS_TC1": tc1, "OS_TC2": tc2,
            "LINE_MV": finite([line_mv_per_v], what="line sensitivity")[0], "VDD_NOM": float(vdd_nom)}
