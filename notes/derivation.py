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

from sympy import (Eq, Function, Poly, Rational, diff, exp, expand, fraction, integrate,
                   limit, log, oo, pi, series, simplify, solve, sqrt, symbols, together)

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

# Refined static terms
(ratio, beta, Vocm, CMRR, Vm, Vmax, Qg, Qm1, edge_mid, edge_max) = symbols(
    'r beta V_ocm CMRR V_m V_max Q_g Q_m1 e_mid e_max', positive=True)
(level_low, level_high, step_low, step_high) = symbols('V_1 V_2 y_1 y_2', positive=True)
offset = Function('V_off')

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
    # Refined static terms
    'R_turnoff': (eta * (VDD - Vg) + Rational(2, 5) * Rational(2, 3) * (VDD - Vg - VT)) * Cox * W * L / Ch,
    'R_line_zero': step_low - (step_high - step_low) / (level_high - level_low) * level_low,
    'R_line_drain': (step_high - step_low) / (level_high - level_low) * level_high,
    'R_slow_current': Ch * sqrt(kappa / (A0 * ratio)),     # gm / Id = r
    'E9': (Vg - Vocm) / A0 + offset(Vi) - (2 * Vi - VDD) / (2 * CMRR),
    'R_gain': -(VDD - Vg) / A0,
    'R_vocm': (VDD - Vocm) / A0 + offset(Vm) - (2 * Vm - VDD) / (2 * CMRR),
    'R_cmrr': offset(Vi) - offset(Vm) - ((2 * Vi - VDD) - (2 * Vm - VDD)) / (2 * CMRR),
    'R_cc_step': sqrt(2 * I / beta) * (1 - 1 / sqrt(2)),   # beta = mu Cox W / L
    'R_cc': (-Qg + Qm1) / Ch,
    'R_ci': (edge_max - edge_mid) / (Vmax - Vm) * Vmax,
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


# ------------------------------------------------------------------
# Refined static terms
# ------------------------------------------------------------------

def step_R_turnoff():
    """M1 turning off from saturation releases into its drain the overlap
    charge over the gate step and the drain's share of the channel charge
    (Ward-Dutton, 2/5 of (2/3) Cox W L Vov). Eqs. 3 and 5 are this with
    an intrinsic Cgd of Cox W L / 3, which is zero in saturation, and a
    third of the channel charge in place of the 2/5 of two thirds."""
    u, v = symbols('u v', positive=True)
    overdrive = VDD - Vg - VT

    # Saturated square-law channel, per unit of x / L
    density = Cox * W * L * overdrive * sqrt(1 - u)
    channel = integrate(density, (u, 0, 1))
    drain_share = integrate(u * density, (u, 0, 1))
    overlap = integrate(eta * Cox * W * L, (v, Vg, VDD))
    refined = (overlap + drain_share) / Ch

    # Intrinsic Cgd at the saturation edge
    drive, far = symbols('v_gs v_gd', positive=True)
    saturated_cgd = limit(diff(charge(drive, far), far), far, 0)

    # Eqs. 3 and 5 with that Cgd and the drain's own share
    coupling = series((VDD - Vg) * Cgd / (Ch + Cgd), Cgd, 0, 2).removeO()
    paper = CLAIMED['E3'] + Cox * W * L * overdrive / (3 * Ch)
    corrected = coupling.subs(Cgd, Cox * W * L * (saturated_cgd + eta)) + drain_share / Ch
    return zero(channel - Rational(2, 3) * Cox * W * L * overdrive) and \
        zero(drain_share / channel - Rational(2, 5)) and \
        zero(refined - CLAIMED['R_turnoff']) and saturated_cgd == 0 and \
        zero(corrected - CLAIMED['R_turnoff']) and \
        zero(paper - refined - Cox * W * L * (VDD - Vg) / (3 * Ch) - Cox * W * L * overdrive / (15 * Ch))


def step_R_drain():
    """The drain stays at its held level while M1 turns off, so a junction
    charge Qj(Vd) cancels from the released charge. The line through the
    steps at two levels gives back both: its value at zero plus its slope
    times the level."""
    junction = Function('Q_j')
    held, on_share, off_share = symbols('V_d q_on q_off', positive=True)
    released = (off_share + junction(held)) - (on_share + junction(held))
    zero_value = CLAIMED['R_line_zero']
    slope = CLAIMED['R_line_drain'] / level_high
    base, rise = symbols('b k', positive=True)
    straight = {step_low: base + rise * level_low, step_high: base + rise * level_high}
    return simplify(released - (off_share - on_share)) == 0 and \
        zero(zero_value + slope * level_low - step_low) and \
        zero(zero_value + CLAIMED['R_line_drain'] - step_high) and \
        zero(zero_value.subs(straight) - base) and \
        zero(CLAIMED['R_line_drain'].subs(straight) - rise * level_high)


def step_R_gain():
    """Slow peak, Vi = Vp - kappa t^2 / 2, with the loop holding
    e = -(VDD - Vg) / A0 and M1 in weak inversion (gm / Id = r). At the
    peak I = Ch de/dt, and to leading order in 1 / A0 the current falls
    as dI/dt = -Ch kappa, so I = Ch^2 kappa / (A0 gm) = Ch sqrt(kappa /
    (A0 r)). Eq. 9 with the output at rest at VDD, no offset and no
    common-mode error gives the finite-gain term; at the paper's gate,
    VDD - VT, it is -VT / A0."""
    current0, gate0, scale = symbols('I_0 V_0 I_s', positive=True)
    first, second = symbols('i_1 i_2', real=True)

    # Weak inversion: the gate against M1's current
    gate = lambda current: gate0 - log(current / scale) / ratio
    current_at = lambda voltage: scale * exp(ratio * (gate0 - voltage))
    transconductance = -diff(current_at(Vg), Vg)
    if not zero(transconductance / current_at(Vg) - ratio):
        return False

    # Current near the peak as a series in t
    current = current0 + first * t + second * t**2 / 2
    held = Vhp - kappa * t**2 / 2 - (VDD - gate(current)) / A0
    falling = limit(Ch * diff(held, t, 2).subs(t, 0), A0, oo)
    at_peak = Eq(current0, (Ch * diff(held, t)).subs(t, 0).subs(first, falling))
    solved = solve(at_peak, current0)
    if len(solved) != 1 or not zero(solved[0] - CLAIMED['R_slow_current']):
        return False

    # Eq. 8 solved for Vh - Vi with Vh + Vi taken as 2 Vi: Eq. 9
    voltage = symbols('v_off', real=True)
    eq8 = Eq(Vocm + A0 * (Vh - voltage - Vi) + A0 / CMRR * (2 * Vi - VDD) / 2, Vg)
    error = solve(eq8, Vh)[0] - Vi
    ideal = limit(error.subs({Vocm: VDD, voltage: 0}), CMRR, oo)
    return zero(falling + Ch * kappa) and \
        zero(CLAIMED['R_slow_current'] - Ch**2 * kappa / (A0 * ratio * CLAIMED['R_slow_current'])) and \
        zero(error - CLAIMED['E9'].subs(offset(Vi), voltage)) and \
        zero(ideal - CLAIMED['R_gain']) and zero(CLAIMED['R_gain'].subs(Vg, VDD - VT) + VT / A0)


def step_R_cmrr():
    """The channel's error against the ideal-gain loop's (Vo,cm at VDD,
    no offset, CMRR infinite) at the same gate and A0: the finite gain
    cancels. The difference at the middle level is the Vo,cm term, and
    the difference between a level and the middle leaves the CMRR term's
    change and the offset's change with the level."""
    real = lambda level: CLAIMED['E9'].subs(Vi, level)
    ideal = lambda level: limit(CLAIMED['E9'].subs(Vi, level).subs(offset(level), 0).subs(Vocm, VDD),
                                CMRR, oo)
    difference = lambda level: real(level) - ideal(level)
    vocm = difference(Vm)
    cmrr = difference(Vi) - vocm
    return simplify(diff(difference(Vi), Vg)) == 0 and \
        zero(vocm - CLAIMED['R_vocm']) and zero(cmrr - CLAIMED['R_cmrr']) and \
        simplify(diff(cmrr, Vocm)) == 0 and \
        zero(CLAIMED['R_cmrr'].subs(offset(Vi), offset(Vm)) + (Vi - Vm) / CMRR)


def step_R_cc():
    """Falling input edge: the input device turns off and the hold-side
    device carries the tail current I in place of I / 2. Its source
    falls by Vgs(I) - Vgs(I / 2), in the square law sqrt(2 I / beta)
    (1 - 1 / sqrt 2), the refined Eq. 11 step at beta = mu Cox A / L^2. The
    gate takes the charge of its source and drain steps from the hold
    node, and M1 turning off gives back Qm1: the hold node steps by
    (Qm1 - Qg) / Ch to leading order, negative without Qm1, where Eq. 11
    prints a positive error."""
    v, drop, held = symbols('v dV_gs dV_h', real=True)
    roots = [root for root in solve(Eq(I, beta / 2 * (v - VT)**2), v)
             if (root - VT).subs(VT, 0).is_positive]
    if len(roots) != 1:
        return False
    vgs = lambda current: roots[0].subs(I, current)
    step = simplify(vgs(I) - vgs(I / 2))

    # Charge on the hold node, the gate's share of it and M1's release
    cgs, cgd, dvd = symbols('C_gs C_gd dV_d', positive=True)
    balance = Eq(Ch * held + cgs * drop + cgd * (held + dvd), Qm1)
    hold_step = solve(balance, held)[0]
    leading = limit(Ch * hold_step, Ch, oo) / Ch
    gate_charge = cgs * drop + cgd * dvd

    # Eq. 11 with the edge signed, a fall of dVi
    signed = series(-dVi * Cc_ / (Ch + Cc_), Cc_, 0, 2).removeO()
    return zero(step - CLAIMED['R_cc_step']) and CLAIMED['R_cc_step'].is_positive and \
        zero(CLAIMED['R_cc_step'].subs(beta, mu * Cox * A / L**2) - CLAIMED['E11_step']) and \
        zero(leading - CLAIMED['R_cc'].subs(Qg, gate_charge)) and \
        CLAIMED['R_cc'].subs(Qm1, 0).is_negative and \
        signed.is_negative and CLAIMED['E11'].is_positive


def step_R_ci():
    """Ci as the edge term's rise from the middle level to Vmax, taken to
    Vmax: for an edge that grows as k V it is k Vmax, Eq. 13's Vhp Ci / Ch
    at Vhp = Vmax with Ci / Ch = k. An edge that does not depend on the
    level, such as the square-law one, gives zero."""
    base, rise = symbols('b k', positive=True)
    edge = lambda voltage: base + rise * voltage
    linear = CLAIMED['R_ci'].subs({edge_max: edge(Vmax), edge_mid: edge(Vm)})
    flat = CLAIMED['R_ci'].subs({edge_max: base, edge_mid: base})

    # Square-law edge: no level in it
    cgs, cgd, dvd = symbols('C_gs C_gd dV_d', positive=True)
    square_law = (Qm1 - cgs * CLAIMED['R_cc_step'] - cgd * dvd) / Ch
    levels = CLAIMED['R_ci'].subs({edge_max: square_law, edge_mid: square_law})
    return zero(linear - rise * Vmax) and zero(flat) and \
        not square_law.free_symbols & {Vi, Vh, Vhp, Vm, Vmax} and zero(levels)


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
    ('Eqs. 3 and 5 refined turn-off charge', step_R_turnoff),
    ('Eq. 6 refined drain capacitance', step_R_drain),
    ('Eq. 9 refined finite gain', step_R_gain),
    ('Eq. 9 refined Vo,cm and CMRR', step_R_cmrr),
    ('Eqs. 11 and 12 refined input coupling', step_R_cc),
    ('Eq. 13 refined input capacitance', step_R_ci),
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
