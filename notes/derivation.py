#!/usr/bin/env python3
# ------------------------------------------------------------------
# derivation.py -- sympy checks of the derivation notes
# ------------------------------------------------------------------
#
# Each step of notes/derivation.md is one function below. A step builds
# its result from the circuit's equations and compares it with the form
# that the notes state (the CLAIMED forms), by an identity that must
# simplify to zero or by the leading term of a limit or series. The
# script stops at the first step that fails, names it and exits 1.
#
#   derivation.py                 run every step
#   derivation.py --values FILE   print the notes' forms evaluated at the
#                                 inputs of FILE (lines "input NAME VALUE",
#                                 as bin/golden size writes them)

import sys

from sympy import (Eq, Poly, Rational, diff, exp, expand, fraction, limit, oo,
                   pi, series, simplify, solve, sqrt, symbols, together)

# ------------------------------------------------------------------
# Symbols, all positive reals
# ------------------------------------------------------------------

s = symbols('s')
(A0, wa, gm, ro, Ch, Rh, VDD, VT, Vg, Vprime, mu, Cox, W, L, eps,
 G0, rg, gmg, Cg, Cgp, lam, Wg, eta, Vi, Vh, I, Avt, A, c, tau, taus,
 amp, t, kappa, Cgd, dVi, Vhp, x) = symbols(
    'A0 omega_a g_m r_o C_h R_h V_DD V_T V_g Vprime mu C_ox W L epsilon '
    'G_0 r_g g_mg C_g C_gp lambda W_g eta V_i V_h I A_vt A c tau tau_s '
    'amp t kappa C_gd dV_i V_hp x', positive=True)

# VDD - VT is positive: the checks write VDD as VT + D
D = symbols('D', positive=True)

Cc_ = symbols('C_c', positive=True)

wh = 1 / (Ch * ro)          # pole of M1's output resistance on Ch
K = A0 * gm * ro            # DC loop gain

# ------------------------------------------------------------------
# CLAIMED forms: what the notes state, one per step
# ------------------------------------------------------------------

CLAIMED = {
    # Appendix A
    'A1': 1 / (s**2 / (wh * wa * K) + s * (wh + wa) / (wh * wa * K) + 1),
    'A2_exact': (wh + wa) / (2 * sqrt(wh * wa * K)),
    'A2': sqrt(wa * Ch / (A0 * gm)) / 2,
    'A3': 2 * Ch * Vprime / (VDD - VT),
    'A4': sqrt(wa * (VDD - VT) / (A0 * Vprime)) / (2 * sqrt(2)),
    'A5': (VDD - VT) / (8 * Vprime),                       # largest A0 / omega_a
    'E16': 4 * A0**2 * Vprime / (pi * (VDD - VT)),         # least GBW
    # Appendix B
    'B1': (1 + s * (Rh / ro) / wh)
          / (s**2 / (wh * wa * K) + s * (wh + wa * (1 + (Rh / ro) * K)) / (wh * wa * K) + 1),
    'B2': sqrt(wa * Ch / (A0 * gm)) / 2 * (1 + A0 * gm * Rh),
    'B2_least': sqrt(wa * Ch * Rh),
    'E17': 1 / (wa * Ch),                                  # least Rh
    'E17_paper': 4 / (wa * Ch),
    'E18_lag': Vprime * Ch * Rh,                           # lag of Ch behind a ramp
    'E18': eps * VDD / (Ch * Vprime),                      # largest Rh
    'E18_peak': -amp * (Ch * Rh)**2 / (4 * taus**2),       # CR-RC2 peak through Ch Rh
    # Appendix C
    'C1': Cg * rg / (1 + rg * gmg),                        # 1 / omega_a
    'C2': G0 * rg / (1 + rg * gmg),
    'C3': sqrt(Ch * (1 + rg * gmg)**2 / (Cg * G0 * rg**2 * gm)) / 2,
    'C4': sqrt(4 * lam * Ch / (Cg * A0)) / 2,
    'C5': A0 * Cg / Ch,                                    # least lambda
    'C7': W * A0 * Cgp / Ch / (1 - A0 * Cox * W * L * (Rational(1, 3) + eta) / Ch),
    'C8': A0 * 2 * Vprime * L / (mu * (VDD - VT)**2) * Cgp / Cox
          / (1 - A0 * 2 * Vprime * L**2 / (mu * (VDD - VT)**2) * (Rational(1, 3) + eta)),
    'C9': Ch / (Cox * W * L * (Rational(1, 3) + eta)),     # largest A0,max
    'C9_eq2': mu * (VDD - VT)**2 / (2 * Vprime * L**2) / (Rational(1, 3) + eta),
    # Section 2.2
    'E1_gate': VDD - VT - sqrt(2 * Ch * Vprime * L / (mu * Cox * W)),
    'E2': 2 * Vprime * L**2 / (mu * (VDD - VT)**2),        # Cox W L / Ch at Vg = 0
    'E3': (VDD - Vg) * Cox * W * L * (Rational(1, 3) + eta) / Ch,
    'E10': Avt / sqrt(A),
    'E11': dVi * Cox * A * (Rational(2, 3) + eta) / (2 * Ch),
    'E13': Vhp * Cox * A / (3 * Ch),
    'E11_step': L * sqrt(2 / (mu * Cox)) * (sqrt(I) - sqrt(I / 2)) / sqrt(A),
    'E11_trade': Avt / c,                                  # pair area where offset and coupling balance
}


# ------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------

def zero(expression):
    return simplify(expression.subs(VDD, VT + D)) == 0


def one(expression):
    return zero(expression - 1)


def loop(impedance):
    """Vh / Vi of the loop of Fig. 9: the amplifier A0 / (1 + s / omega_a)
    drives M1's gate, M1 is the transconductance gm into the impedance of
    its drain node. Solved from Vh = gm A(s) (Vi - Vh) Z."""
    amplifier = A0 / (1 + s / wa)
    solved = solve(Eq(Vh, gm * amplifier * (Vi - Vh) * impedance), Vh)[0]
    return simplify(solved / Vi)


def damping(function):
    """delta of a transfer function whose denominator is c2 s^2 + c1 s + c0:
    s^2 / wn^2 + 2 delta s / wn + 1 after division by c0."""
    numerator, denominator = fraction(together(function))
    c2, c1, c0 = Poly(expand(denominator), s).all_coeffs()
    return simplify(c1 / c0 / (2 * sqrt(c2 / c0)))


def step_A1():
    """Fig. 9 loop: F(s) is A.1 times K / (1 + K), and A.1 is its limit for
    a loop gain K = A0 gm ro much greater than 1."""
    exact = loop(ro / (1 + s * Ch * ro))
    closed = K / (1 + K) / (s**2 / (wh * wa * (1 + K)) + s * (wh + wa) / (wh * wa * (1 + K)) + 1)
    return zero(exact - closed) and one(limit(exact / CLAIMED['A1'], A0, oo))


def step_A2():
    """Damping of A.1, and its leading term for omega_h much less than
    omega_a (r_o to infinity)."""
    delta = damping(CLAIMED['A1'])
    return zero(delta - CLAIMED['A2_exact']) and one(limit(delta / CLAIMED['A2'], ro, oo))


def step_A3():
    """gm,max: the derivative of Eq. 1 (not Eq. 2, as the text cites) with
    respect to the gate, at Vg = 0, with mu Cox W / L from Eq. 1 at Vg = 0."""
    k = 2 * Ch * Vprime / (VDD - VT)**2             # mu Cox W / L
    current = k / 2 * (VDD - Vg - VT)**2
    return zero(-diff(current, Vg).subs(Vg, 0) - CLAIMED['A3'])


def step_A4():
    """delta,min: A.2 at gm,max."""
    return zero(CLAIMED['A2'].subs(gm, CLAIMED['A3']) - CLAIMED['A4'])


def step_A5():
    """delta,min >= 1 asks for omega_a of at least 8 A0 V'imax / (VDD - VT):
    A0 / omega_a at most (VDD - VT) / (8 V'imax), the reverse of the
    inequality that A.5 prints, and GBW = A0 omega_a / (2 pi) at least
    Eq. 16 (which A.5's text calls Eq. 17)."""
    bound = solve(Eq(CLAIMED['A4'], 1), wa)[0]
    # delta,min grows with omega_a: at four times the bound it is 2
    rising = zero(CLAIMED['A4'].subs(wa, 4 * bound) - 2)
    return rising and zero(A0 / bound - CLAIMED['A5']) and \
        zero(A0 * bound / (2 * pi) - CLAIMED['E16'])


def step_B1():
    """Fig. 10 loop, Rh in series with Ch: B.1 is the limit for K much
    greater than 1, with gamma = Rh / ro."""
    exact = loop(1 / (1 / ro + 1 / (Rh + 1 / (s * Ch))))
    return one(limit(exact / CLAIMED['B1'], A0, oo))


def step_B2():
    """Damping of B.1 for omega_h much less than omega_a (ro to infinity,
    gamma K = A0 gm Rh held): (1 + A0 gm Rh) multiplies the root of A.2.
    B.2 as printed puts it under the root, which is not the limit."""
    delta = damping(CLAIMED['B1'])
    printed = sqrt(wa * Ch / (A0 * gm) * (1 + A0 * gm * Rh)) / 2
    return one(limit(delta / CLAIMED['B2'], ro, oo)) and \
        not one(limit(delta / printed, ro, oo))


def step_B3():
    """B.2 against gm: least at A0 gm Rh = 1, where delta = sqrt(omega_a Ch
    Rh); delta,min >= 1 gives Rh >= 1 / (omega_a Ch), the form that the
    sizing uses for Eq. 17. The printed B.2 tends to omega_a Ch Rh / 4 at
    large gm, which is the paper's Eq. 17, four times the derived bound."""
    slope = diff(CLAIMED['B2'], gm)
    least = solve(Eq(slope, 0), gm)
    if len(least) != 1 or not zero(least[0] - 1 / (A0 * Rh)):
        return False
    value = CLAIMED['B2'].subs(gm, least[0])
    printed = sqrt(wa * Ch / (A0 * gm) * (1 + A0 * gm * Rh)) / 2
    return zero(value - CLAIMED['B2_least']) and \
        zero(solve(Eq(CLAIMED['B2_least'], 1), Rh)[0] - CLAIMED['E17']) and \
        zero(solve(Eq(limit(printed**2, gm, oo), 1), Rh)[0] - CLAIMED['E17_paper'])


def step_E18():
    """Ch charged through Rh follows a ramp V't late by V' Ch Rh (final
    value theorem), which Eq. 18 holds under epsilon VDD; at a CR-RC2
    peak of curvature -amp / (2 tau_s^2) the stored peak is low by
    amp (Ch Rh)^2 / (4 tau_s^2), the leading term."""
    time_constant = Ch * Rh
    lag = limit(s * (Vprime / s**2) * (1 - 1 / (1 + s * time_constant)), s, 0)
    bound = solve(Eq(CLAIMED['E18_lag'], eps * VDD), Rh)[0]
    # CR-RC2 shape amp x^2 e^-x / (4 e^-2), x = t / tau_s; its curvature
    # at the peak x = 2
    shape = amp * (t / taus)**2 * exp(-t / taus) / (4 * exp(-2))
    curvature = simplify(diff(shape, t, 2).subs(t, 2 * taus))
    # First-order lag of a parabola Vp - kappa t^2 / 2: y = x - tau x' + tau^2 x''
    # exactly for a parabola; its greatest value
    parabola = -kappa * t**2 / 2
    lagged = parabola - tau * diff(parabola, t) + tau**2 * diff(parabola, t, 2)
    top = solve(Eq(diff(lagged, t), 0), t)[0]
    drop = simplify(lagged.subs(t, top))
    peak = drop.subs(kappa, -curvature).subs(tau, time_constant)
    return zero(lag - CLAIMED['E18_lag']) and zero(bound - CLAIMED['E18']) and \
        zero(curvature + amp / (2 * taus**2)) and zero(peak - CLAIMED['E18_peak'])


def step_C1():
    """OTA of transconductance G0 into r_g, Cg and Mg's 1/g_mg: its DC gain
    C.2 and its pole C.1."""
    gain = G0 / (1 / rg + gmg + s * Cg)
    dc = gain.subs(s, 0)
    pole = solve(Eq(1 / rg + gmg + s * Cg, 0), s)[0]
    return zero(dc - CLAIMED['C2']) and zero(-1 / pole - CLAIMED['C1'])


def step_C3():
    """C.1 and C.2 in A.2 give C.3; with g_mg = lambda gm (Mg at M1's Vgs,
    lambda times its width) and A0,max = G0 r_g its second form."""
    delta = CLAIMED['A2'].subs({wa: 1 / CLAIMED['C1'], A0: CLAIMED['C2']})
    second = sqrt(Ch * (1 + lam * rg * gm)**2 / (Cg * A0 * rg * gm)) / 2
    return zero(delta - CLAIMED['C3']) and \
        zero(CLAIMED['C3'].subs({gmg: lam * gm, G0: A0 / rg}) - second)


def step_C4():
    """C.3 is least at r_g gm = 1 / lambda, where it is C.4."""
    delta_sq = (Ch * (1 + lam * x)**2 / (Cg * A0 * x)) / 4     # x = r_g gm
    least = solve(Eq(diff(delta_sq, x), 0), x)
    if len(least) != 1 or not zero(least[0] - 1 / lam):
        return False
    curvature = simplify(diff(delta_sq, x, 2).subs(x, least[0]))
    return curvature.is_positive and zero(delta_sq.subs(x, least[0]) - CLAIMED['C4']**2)


def step_C5():
    """delta,min >= 1 in C.4: lambda >= A0,max Cg / Ch."""
    return zero(solve(Eq(CLAIMED['C4'], 1), lam)[0] - CLAIMED['C5'])


def step_C7():
    """C.6 with Cg = Cgp + Cox Wg L (1/3 + eta) and lambda = Wg / W, solved
    for Wg: C.7."""
    solved = solve(Eq(Wg / W, A0 * (Cgp + Cox * Wg * L * (Rational(1, 3) + eta)) / Ch), Wg)[0]
    return zero(solved - CLAIMED['C7'])


def step_C8():
    """C.7 with W from Eq. 2 (the text cites Eq. 3): C.8, for any eta."""
    width = CLAIMED['E2'] * Ch / (Cox * L)
    return zero(CLAIMED['C7'].subs(W, width) - CLAIMED['C8'])


def step_C9():
    """C.7 holds while its denominator is positive: A0,max under Ch / (Cox
    W L (1/3 + eta)), and with Eq. 2 the printed C.9."""
    bound = solve(Eq(1 - A0 * Cox * W * L * (Rational(1, 3) + eta) / Ch, 0), A0)[0]
    width = CLAIMED['E2'] * Ch / (Cox * L)
    return zero(bound - CLAIMED['C9']) and zero(CLAIMED['C9'].subs(W, width) - CLAIMED['C9_eq2'])


def step_E1_E2():
    """Eq. 1 solved for the gate that carries Ch V'imax, and Eq. 2 its
    limiting case Vg = 0."""
    current = mu * Cox * W / L * (VDD - Vg - VT)**2 / 2
    at_gate = simplify(current.subs(Vg, CLAIMED['E1_gate']))
    width = solve(Eq(current.subs(Vg, 0), Ch * Vprime), W)[0]
    return zero(at_gate - Ch * Vprime) and zero(Cox * width * L / Ch - CLAIMED['E2'])


def step_E3():
    """Eq. 3: dVg Cgd / (Ch + Cgd) to first order in Cgd / Ch, with
    Cgd = Cox W L (1/3 + eta)."""
    exact = (VDD - Vg) * Cgd / (Ch + Cgd)
    leading = series(exact, Cgd, 0, 2).removeO()
    return zero(leading.subs(Cgd, Cox * W * L * (Rational(1, 3) + eta)) - CLAIMED['E3'])


def step_E11():
    """Refined coupling of the pair: the common source steps by
    Vgs(I) - Vgs(I/2) when the input side turns off (square law), per
    root of the area, and offset Avt / sqrt(A) plus coupling c sqrt(A) is
    least at A = Avt / c."""
    vgs = lambda current: VT + sqrt(2 * current * L / (mu * Cox * W))
    step = simplify((vgs(I) - vgs(I / 2)).subs(W, A / L))
    total = Avt / sqrt(A) + c * sqrt(A)
    least = solve(Eq(diff(total, A), 0), A)
    return zero(step - CLAIMED['E11_step']) and len(least) == 1 and \
        zero(least[0] - CLAIMED['E11_trade'])


def charge(drive, far):
    """Gate-to-channel charge of a square-law device over W L Cox, with the
    overdrives at the source (drive) and at the drain end (far)."""
    return Rational(2, 3) * (drive**3 - far**3) / (drive**2 - far**2)


def step_E10():
    """Eq. 10 with Avt as the constants define it: the sigma of a pair's
    Vgs difference times the root of one device's area gives back that
    sigma at that area."""
    sigma, area = symbols('sigma a', positive=True)
    return zero(CLAIMED['E10'].subs({Avt: sigma * sqrt(area), A: area}) - sigma)


def step_E11_E13():
    """The gate charge of the square-law channel gives Cgs = 2/3 Cox W L
    in saturation and a total gate capacitance of Cox W L in the linear
    region at Vds = 0. Eq. 11: the two input devices' Cgs (overlap eta
    added) in series through the common source, Cc = Cgs / 2, to first
    order in Cc / Ch. Eq. 13: the gate capacitance grows by 1/3 Cox W L
    when the input device leaves saturation for the linear region."""
    drive, far = symbols('v_gs v_gd', positive=True)
    saturated = diff(charge(drive, 0), drive)
    linear = diff(limit(charge(drive, far), far, drive), drive)
    cgs = Cox * A * (saturated + eta)
    series_pair = 1 / (1 / cgs + 1 / cgs)
    coupling = series(dVi * Cc_ / (Ch + Cc_), Cc_, 0, 2).removeO().subs(Cc_, series_pair)
    growth = Cox * A * (linear - saturated)
    return zero(saturated - Rational(2, 3)) and zero(linear - 1) and \
        zero(coupling - CLAIMED['E11']) and zero(Vhp * growth / Ch - CLAIMED['E13'])


STEPS = [
    ('A.1 loop of Fig. 9', step_A1),
    ('A.2 damping factor', step_A2),
    ('A.3 gm,max from Eq. 1', step_A3),
    ('A.4 least damping', step_A4),
    ('A.5 and Eq. 16', step_A5),
    ('B.1 loop with Rh', step_B1),
    ('B.2 damping with Rh', step_B2),
    ('B.2 least damping and Eq. 17', step_B3),
    ('Eq. 18 lag and peak', step_E18),
    ('C.1 and C.2 OTA pole and gain', step_C1),
    ('C.3 damping of the mirror loop', step_C3),
    ('C.4 least damping', step_C4),
    ('C.5 lambda', step_C5),
    ('C.6 and C.7 Wg', step_C7),
    ('C.8 Wg with Eq. 2', step_C8),
    ('C.9 A0,max bound', step_C9),
    ('Eqs. 1 and 2', step_E1_E2),
    ('Eq. 3', step_E3),
    ('Eq. 10 offset', step_E10),
    ('Eqs. 11 and 13 input capacitances', step_E11_E13),
    ('Eqs. 10 and 11 refined coupling and trade', step_E11),
]


def check():
    for name, step in STEPS:
        try:
            passed = step()
        except Exception as error:          # a step that can't run fails
            print(f'derivation: step {name} failed: {type(error).__name__}: {error}')
            return 1
        if not passed:
            print(f'derivation: step {name} failed')
            return 1
        print(f'derivation: step {name} holds')
    print(f'derivation: {len(STEPS)} steps hold')
    return 0


# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------

NEEDED = ['vdd', 'hold_cap', 'slope_max', 'accuracy', 'input_max', 'baseline', 'shaping',
          'm1_mu', 'm1_cox', 'm1_vt', 'm1_eta', 'm1_width', 'm1_length',
          'pair_avt', 'pair_cox', 'pair_eta', 'pair_mucox', 'pair_length', 'pair_area', 'tail',
          'a0max', 'cgp', 'omega', 'rh']


def read_inputs(path):
    inputs = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith('#') or words[0] == 'result':
                continue
            if words[0] != 'input' or len(words) != 3:
                raise ValueError(f'{path}:{number}: unparsed line {line.strip()!r}')
            try:
                inputs[words[1]] = float(words[2])
            except ValueError:
                raise ValueError(f'{path}:{number}: {words[2]!r} is not a number')
    missing = [name for name in NEEDED if name not in inputs]
    if missing:
        raise ValueError(f'{path}: no input {", ".join(missing)}')
    return inputs


def values(path):
    v = read_inputs(path)
    common = {VDD: v['vdd'], Ch: v['hold_cap'], Vprime: v['slope_max'], eps: v['accuracy']}
    m1 = dict(common)
    m1.update({mu: v['m1_mu'], Cox: v['m1_cox'], VT: v['m1_vt'], eta: v['m1_eta'],
               W: v['m1_width'], L: v['m1_length']})
    gate = CLAIMED['E1_gate'].subs(m1)
    pair = dict(common)
    pair.update({mu: 1, Cox: v['pair_mucox'], L: v['pair_length'], I: v['tail']})
    step = CLAIMED['E11_step'].subs(pair).subs(A, v['pair_area'])
    # The pair's own Cox and eta carry the step to Ch (refined Eq. 11)
    gate_source = v['pair_cox'] * (Rational(2, 3) + v['pair_eta'])     # Cgs per area
    coupling = -gate_source * v['pair_area'] * step / v['hold_cap']
    per_root = gate_source * step * sqrt(v['pair_area']) / v['hold_cap']
    figures = {
        'eq1_gate': gate,
        'eq2_width': (CLAIMED['E2'] * Ch / (Cox * L)).subs(m1),
        'eq3_cgd': CLAIMED['E3'].subs(m1).subs(Vg, gate),
        'eq10_sigma': CLAIMED['E10'].subs({Avt: v['pair_avt'], A: v['pair_area']}),
        'eq11_paper': CLAIMED['E11'].subs({dVi: v['input_max'] - v['baseline'], Cox: v['pair_cox'],
                                           A: v['pair_area'], eta: v['pair_eta'], Ch: v['hold_cap']}),
        'eq11_refined': coupling,
        'eq11_trade': CLAIMED['E11_trade'].subs({Avt: v['pair_avt'], c: per_root}),
        'eq13_paper': CLAIMED['E13'].subs({Vhp: v['input_max'], Cox: v['pair_cox'],
                                           A: v['pair_area'], Ch: v['hold_cap']}),
        'eq17_stability': CLAIMED['E17'].subs({wa: v['omega'], Ch: v['hold_cap']}),
        'eq18_accuracy': CLAIMED['E18'].subs(common),
        'eq18_peak': CLAIMED['E18_peak'].subs({amp: v['input_max'] - v['baseline'], Ch: v['hold_cap'],
                                               Rh: v['rh'], taus: v['shaping']}),
        'c7_lambda': (CLAIMED['C7'] / W).subs(m1).subs({A0: v['a0max'], Cgp: v['cgp']}),
        'c9_bound': CLAIMED['C9'].subs(m1),
    }
    for name, value in figures.items():
        print(f'{name} {float(value):.17g}')
    return 0


def main(arguments):
    if not arguments:
        return check()
    if len(arguments) == 2 and arguments[0] == '--values':
        try:
            return values(arguments[1])
        except (OSError, ValueError) as error:
            print(f'derivation: {error}')
            return 1
    print('usage: derivation.py [--values FILE]')
    return 2


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
