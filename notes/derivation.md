# Derivation notes

These notes rederive the stability analysis of Analog CMOS peak detect and hold circuits, Part 1 (Section 2.3 and Appendices A, B and C), the error equations of its Section 2.2 that the sizing code uses, and the refined forms of the static error terms that the budget takes in their place. Each step names its assumption and gives each approximation as a limit or as the leading term of a series. `notes/derivation.py` checks every step in sympy, one function for each step, in the order below. It stops at the first step that fails and names it. The forms stated here are the script's `CLAIMED` table.

Where the paper's text cites an equation that the derivation does not support, or prints an expression that the derivation does not reproduce, the note gives both forms. The last section lists these places, and the derivation decides. The sizing code (`golden/size.tcl`) follows the notes, and a comment marks each line where it departs from the paper.

Symbols: Ch is the hold capacitance, V' the input slope (V'imax at its largest), VDD and VT the supply and M1's threshold magnitude, mu Cox W / L M1's square-law factor, gm and ro M1's transconductance and output resistance, A0 and omega_a the amplifier's DC gain and pole, and K = A0 gm ro the DC loop gain. The checks write VDD as VT + D with D > 0.

## 1 The loop of Fig. 9 (Appendix A)

**Model.** The amplifier is A(s) = A0 / (1 + s / omega_a). It drives M1's gate, and M1 is a transconductance gm into its drain node, ro in parallel with Ch. The hold node obeys Vh = gm A(s) (Vi - Vh) Z(s) with Z = ro / (1 + s Ch ro), and omega_h = 1 / (Ch ro).

**A.1 (step A.1).** Solving for Vh / Vi gives exactly

F(s) = K / (1 + K) / (s^2 / (omega_h omega_a (1 + K)) + s (omega_h + omega_a) / (omega_h omega_a (1 + K)) + 1).

A.1 is its limit for K to infinity. The paper states the assumption as A0 gm ro >= 1, but the limit needs K >> 1, where K / (1 + K) tends to 1 and 1 + K to K.

**A.2 (step A.2).** A denominator s^2 / wn^2 + 2 delta s / wn + 1 has the damping factor delta = (omega_h + omega_a) / (2 sqrt(omega_h omega_a K)). For omega_h << omega_a, the limit ro to infinity at fixed A0 and gm, the ratio of delta to (1/2) sqrt(omega_a Ch / (A0 gm)) tends to 1. That is A.2.

**A.3 (step A.3).** gm is the derivative of Eq. 1 with respect to the gate: gm = mu Cox (W / L) (VDD - Vg - VT). At Vg = 0, with mu Cox W / L from Eq. 1 at Vg = 0, gm,max = 2 Ch V'imax / (VDD - VT). The text says "differentiating Eq. (2)", but Eq. 2 does not contain Vg. The step uses Eq. 1.

**A.4 (step A.4).** A.2 at gm,max gives delta_min = sqrt(omega_a (VDD - VT) / (A0 V'imax)) / (2 sqrt 2), as printed.

**A.5 and Eq. 16 (step A.5).** delta_min grows with omega_a, so delta_min >= 1 means omega_a >= 8 A0 V'imax / (VDD - VT). That is A0 / omega_a <= (VDD - VT) / (8 V'imax). A.5 prints the inequality the other way (>=). With GBW = A0 omega_a / (2 pi), the condition reads GBW >= 4 A0^2 V'imax / (pi (VDD - VT)), which is Eq. 16 as printed. The text after A.5 says that it "translates into Eq. (17)". It translates into Eq. 16. Eq. 16 and A.5 also print V_D for VDD.

The sizing code does not use Eq. 16, because the channel is compensated by the current mirror (Section 3).

## 2 Lead-lag resistor (Appendix B)

**B.1 (step B.1).** With Rh in series with Ch, the drain node sees Z = ro in parallel with (Rh + 1 / (s Ch)). The exact Vh / Vi has the denominator Ch (Rh + ro) s^2 + (omega_a Ch (ro + Rh + K Rh) + 1) s + omega_a (1 + K). Its ratio to B.1, with gamma = Rh / ro, tends to 1 for A0 to infinity. The terms that B.1 drops are Rh beside ro in s^2, and Ch Rh / K in s.

**B.2 (step B.2).** The damping of B.1 is delta = (omega_h + omega_a (1 + gamma K)) / (2 sqrt(omega_h omega_a K)). For omega_h << omega_a, the limit ro to infinity at fixed gamma K = A0 gm Rh, the ratio of delta to

delta ~ (1/2) sqrt(omega_a Ch / (A0 gm)) (1 + A0 gm Rh)

tends to 1. The factor (1 + A0 gm Rh) multiplies the root of A.2. B.2 prints it under the root, sqrt(omega_a Ch (1 + A0 gm R) / (A0 gm)) / 2, and the step checks that this printed form is not the limit.

**Least damping and Eq. 17 (step B.2 least damping).** Against gm, the derived delta is least where its derivative vanishes, at A0 gm Rh = 1. There it equals sqrt(omega_a Ch Rh), so delta_min >= 1 gives

Rh >= 1 / (omega_a Ch),

as long as the least lies inside the tracking range (A0 gm,max Rh >= 1, the paper's own condition for Rh to act). The printed B.2 tends instead to omega_a Ch Rh / 4 at large gm, which gives the paper's Eq. 17, Rh > 4 / (omega_a Ch), four times the derived bound. The text after B.2 says that this "leads to Eq. (18)". It leads to Eq. 17. **The sizing code holds Rh to Eq. 17 in the derived form 1 / (omega_a Ch)** (`golden::size::rh`), at each corner point with that point's pole and strip. For the spectroscopy channel that is 3.62 kOhm at the least pole at `gate` (22.0 MHz at ss, 85 C, `bin/golden size` of 2026-12-23), below the 4.40 kOhm of Eq. 18. The window that the paper's form left empty (14.5 kOhm) is therefore open.

**Eq. 18 (step Eq. 18).** Ch charged through Rh is a first-order lag of time constant Ch Rh behind the drain node. By the final value theorem it follows a ramp V' t late by V' Ch Rh. Holding that lag under epsilon VDD gives Eq. 18, Rh < epsilon VDD / (Ch V'imax). At a CR-RC2 peak, shape amp x^2 e^-x / (4 e^-2) with x = t / tau_s, the curvature at the peak x = 2 is -amp / (2 tau_s^2). A parabola Vp - kappa t^2 / 2 through the lag is exactly x - tau x' + tau^2 x''. Its greatest value is Vp - kappa tau^2 / 2, so the stored peak is low by amp (Ch Rh)^2 / (4 tau_s^2). The budget gives the Rh term in both forms.

Section 2.3.2 of the paper calls the stability condition "(19)" and, in its example, gives Ch Rh > 0.64e-7 s as "condition (16)" and Ch Rh < 0.5e-9 s as "condition (17)". By the numbers (omega_a = 2 pi 10 GHz / 10^3), the first is Eq. 17 in its printed form and the second is Eq. 18. The derived Eq. 17 gives Ch Rh > 1.6e-8 s in that example.

## 3 Current-mirror compensation (Appendix C)

**C.1 and C.2 (step C.1).** The OTA is a transconductance G0 into its output node: r_g, Cg and the diode Mg (1 / g_mg) in parallel. Its gain G0 / (1 / r_g + g_mg + s Cg) has the DC value A0 = G0 r_g / (1 + r_g g_mg) (C.2) and the pole 1 / omega_a = Cg r_g / (1 + r_g g_mg) (C.1).

**C.3 (step C.3).** Putting C.1 and C.2 into A.2 gives the first form of C.3 exactly. Mg sits at M1's Vgs with lambda times its width, so in the square law g_mg = lambda gm. With A0,max = G0 r_g (C.2 where gm tends to 0, near the peak), this gives the second form.

**C.4 (step C.4).** As a function of x = r_g gm, delta^2 ~ (1 + lambda x)^2 / x has one stationary point, x = 1 / lambda, and a positive second derivative there. The least is delta_min = (1/2) sqrt(4 lambda Ch / (Cg A0,max)).

**C.5 (step C.5).** delta_min >= 1 gives lambda >= A0,max Cg / Ch.

**C.6 and C.7 (step C.6 and C.7).** With Cg = Cgp + Cox Wg L (1/3 + eta) and lambda = Wg / W, solving C.6 for Wg gives C.7, Wg >= W A0,max (Cgp / Ch) / (1 - A0,max Cox W L (1/3 + eta) / Ch). The sizing code takes C.7 in this form (`golden::size::lambda`), with M1's four units as W and Cgp as the larger of the profile's allowance and the measured Cg without Mg. It computes it at nine corner points, and the greatest binds: 5.609 at ss, -40 C, `bin/golden size` of 2026-12-23.

**C.8 (step C.8).** C.7 with W taken from Eq. 2 (Cox W L / Ch = 2 V'imax L^2 / (mu (VDD - VT)^2)) is C.8 for any eta. The paper writes eta = 1/5. The text says "from Eq. (3)", but the substitution is Eq. 2's. C.8 also prints mu_E for the hole mobility mu_p.

**C.9 (step C.9).** C.7 holds while its denominator is positive, A0,max < Ch / (Cox W L (1/3 + eta)). With Eq. 2 that is C.9 as printed (V_D for VDD). M1 is drawn at four units of the kit's least size rather than at Eq. 2's limiting width. The sizing code therefore takes the general form, 1761 on this design (`bin/golden size` of 2026-12-23).

## 4 Section 2.2 equations that the code uses

**Eqs. 1 and 2 (step Eqs. 1 and 2).** Eq. 1 solved for the gate that carries Ch V'imax is Vg = VDD - VT - sqrt(2 Ch V'imax L / (mu Cox W)). The check puts it back into Eq. 1. Eq. 2 is Eq. 1 at Vg = 0, solved for W. The code uses mu Cox = mu x Cox with the mobility of Eq. 2 (DR-5).

**Eq. 3 (step Eq. 3).** dVg Cgd / (Ch + Cgd) to first order in Cgd / Ch, with Cgd = Cox W L (1/3 + eta) as the paper takes it. M1 turns off from saturation, where the drain takes only the overlap charge and 40 % of the channel charge. The budget takes that refined form (Section 5) and gives Eqs. 3 and 5 beside it.

**Eq. 10 (step Eq. 10).** Avt as the constants define it, the sigma of a pair's Vgs difference times the root of one device's area. Eq. 10 at that area gives back the sigma.

**Eqs. 11 and 13 (step Eqs. 11 and 13).** The gate charge of a square-law channel, (2/3) W L Cox (a^3 - b^3) / (a^2 - b^2) with a and b the overdrives at the source and drain ends, gives Cgs = (2/3) Cox W L in saturation (b = 0) and a total gate capacitance of Cox W L in the linear region at Vds = 0 (b to a). Eq. 11: the two input devices' Cgs, overlap eta added, are in series through the common source, Cc = Cgs / 2, to first order in Cc / Ch. Eq. 13: the gate capacitance grows by (1/3) Cox W L when the input device leaves saturation for the linear region. Both give 26.2 mV for the spectroscopy pair at a 2.2 V edge and a 2.5 V hold (`bin/golden size` of 2026-12-23). The budget gives them beside the refined forms of Section 5, which follow the native pair as it is drawn.

**Refined coupling and the pair's trade (step Eqs. 10 and 11 refined).** The hold-side device of a single native pair pins the common source. When the input side turns off, the common source steps by Vgs(I) - Vgs(I/2), which in the square law is L sqrt(2 / (mu Cox)) (sqrt I - sqrt(I/2)) / sqrt(A). This reaches Ch through the hold-side Cgs. The offset Avt / sqrt(A) plus a coupling c sqrt(A) is least at A = Avt / c, the area that `golden::size::pair` calls the trade. The trade and the `eq11_refined` result keep this square-law form. The native pair runs in moderate inversion, where its common source steps by less than the square law gives, so the budget's Cc term takes the measured steps instead (Section 5).

## 5 Refined static terms

M1 is a PMOS with its source and body at VDD and its drain on `sense`, which Rh joins to the hold node Ch. The input pair is a single native NMOS pair whose common source (`tail`) is fed by the tail current I, and the hold-side device has its gate on `sense`. The OTA's output rests at VDD through its pull-up. The forms below follow from this circuit. The budget of `bin/golden size` measures their inputs on the sized netlist with the budget deck of `golden/terms.tcl` and gives the paper's forms beside them. Its slow peaks are CR-RC2 pulses 20 times slower than the profile's, of curvature kappa = amp / (2 tau_s^2) at the peak (Section 2), at three levels: input_min, the middle level and input_max.

**Turn-off charge (step Eqs. 3 and 5 refined turn-off charge).** M1 turns off from saturation when its gate rises from the Eq. 1 gate Vg1 to VDD. The charge that it releases into its drain is Q = Qov + Qd. Qov is the drain overlap capacitance integrated over the gate step VDD - Vg1, and Qd is the change of the drain's terminal charge between the two states, as the model's charge partition sets it. In the square law the channel charge of a saturated device falls as sqrt(1 - x / L) along the channel. Its total is (2/3) Cox W L Vov, and the Ward-Dutton partition gives the drain 2/5 of it, which is BSIM's xpart = 0. With a constant overlap eta Cox W L the hold node steps by

Q / Ch = (eta (VDD - Vg1) + (2/5) (2/3) Vov) Cox W L / Ch.

Eq. 3 plus Eq. 5 at the same gate is Cox W L ((1/3 + eta) (VDD - Vg1) + Vov / 3) / Ch. It exceeds the derived form by an intrinsic Cgd of (1/3) Cox W L over the gate step, and by Cox W L Vov / (15 Ch) in the channel share. The derivative of the square-law gate charge with respect to the drain-end overdrive tends to zero at the saturation edge and stays zero beyond it, so a saturated device has no intrinsic Cgd. The step checks the two integrals, the partition, the vanishing Cgd and the difference.

The tool measures Q at input_min and input_max. A transient of M1 alone, its drain held at the level and its gate stepped in 0.1 ps, integrates the drain current, and two operating points give Qd. The turn-off term is the value at zero of the line through the two steps Q / Ch against the level, as the bench takes it.

**Drain capacitance (step Eq. 6 refined drain capacitance).** The drain stays at its held level while M1 turns off. The charge of M1's drain junction, drain to the well at VDD, depends on the drain alone, so it is the same in both states and cancels from Q(off) - Q(on). Between the held levels that junction enters only as part of the hold node's capacitance, which the profile's Ch already stands for. What remains is the bias dependence of the overlap and of the channel share between input_min and input_max. The drain term is the slope of the line through the two steps times input_max. The step checks the cancellation of a junction charge Qj(Vd) and that the line gives back both steps as its value at zero plus its slope times the level, so the turn-off and drain terms add up to the step at input_max. Eq. 6 is the paper's conservative upper limit, in which Cd falls from about 100 % to 25 % of its full value near the peak.

**Finite gain (step Eq. 9 refined finite gain).** At a slow peak the loop holds e = Vh - Vi = -(VDD - Vg) / A, with A = A0,max in the ideal-gain bench. M1's current is I = Ch dVh / dt. At the peak dVi / dt = 0, so I = Ch de / dt = Ch (dVg / dI) (dI / dt) / A. With dVg / dI = -1 / gm and, to leading order in 1 / A, dI / dt = Ch d2Vh / dt2 = -Ch kappa, this gives

I = Ch^2 kappa / (A gm).

M1 is in weak inversion at the slow peak, where gm = I (gm / Id) with gm / Id constant, so I = Ch sqrt(kappa / (A gm / Id)). The step solves for I with an exponential model of M1 and derives Eq. 9 from Eq. 8, with Vh + Vi taken as 2 Vi. With the output reference at VDD, no offset and an infinite CMRR, Eq. 9 leaves the finite-gain term

-(VDD - Vg(I)) / A0,max,

where Vg(I) is read from an operating point of the channel with a sink of I on the hold node. The paper's limit of zero peak curvature takes the gate step after the peak as VT, which puts the gate at the peak at VDD - VT and gives -VT / A0. At the slow peak M1 still carries I in weak inversion. The ideal-gain loop's gate sits at 2.733 V at the middle level, 0.567 V below VDD rather than VT (0.82 V) below it.

**Vo,cm and CMRR (step Eq. 9 refined Vo,cm and CMRR).** At each level the channel's operating point at the slow peak's own current gives its error e_real. The loop itself acts as the servo, so the offset is read at the slow peak's own gate. The ideal-gain loop gives e_ideal = -(VDD - Vg) / A0,max at its own current. When both loops hold the same gate with the same A0, the finite gain cancels from Eq. 9's difference, which leaves

e_real - e_ideal = (VDD - Vo,cm) / A0 + Voff(Vi) - (2 Vi - VDD) / (2 CMRR).

The Vo,cm term is this difference at the middle level. The CMRR term at input_min or input_max is the difference at that level less the Vo,cm term. That removes the constant part and leaves the change of the CMRR term, -(Vi - Vmid) / CMRR, together with the change of Voff with the level, which Eq. 9 cannot tell apart from it. The channel carries the current of its own gain (140.5 at the middle level), so a difference of gain or gate between the two loops is counted in these terms. The step checks that the gate cancels from the difference and Vo,cm from the CMRR term, and both forms.

**Input coupling Cc (step Eqs. 11 and 12 refined input coupling).** When the input falls after a held peak, the input device turns off and the hold-side device, which stays on, carries I in place of I / 2. Its gate is held by the hold node, so its source falls by dVgs = Vgs(I) - Vgs(I / 2), and its drain, a folded-cascode node, falls by dVd. The gate takes the charge dQg = Cgs,eff dVgs + Cgd,eff dVd from the hold node. The OTA's output rises to VDD and turns M1 fully off, and M1's drain releases a small positive charge Qm1 of the same form as the turn-off charge. Charge on the hold node gives the edge term, to first order in Cgd / Ch,

dVh = (Qm1 - dQg) / Ch,

which is negative while the gate takes more charge than M1 releases. In the square law dVgs = sqrt(2 I / beta) (1 - 1 / sqrt 2) with beta = mu Cox W / L, the step of the refined coupling in Section 4. The native pair runs in moderate inversion, and its source steps by 43.4 mV at input_max against the square law's 70 mV. The tool therefore measures dQg on the hold-side device alone, moved from its state before the edge to its state after it, and Qm1 with a transient of M1 as for the turn-off charge. The step checks dVgs and its sign, the hold node's step, and its sign against Eq. 11 as printed, which is positive with the edge as an amplitude.

**Input capacitance Ci (step Eq. 13 refined input capacitance).** The hold-side device stays saturated, so Eq. 13's linear-region gate charge never occurs. What remains is the level dependence of the edge term. The tool takes it between the middle level and input_max and scales it to input_max as Eq. 13 scales with Vhp:

Ci term = (edge(Vmax) - edge(Vmid)) / (Vmax - Vmid) Vmax.

For an edge term that grows as k V with the level this is k Vmax, Eq. 13's Vhp Ci / Ch at Vhp = Vmax with Ci / Ch = k. An edge term that does not depend on the level, such as the square-law one, gives zero. The step checks both.

**Values.** The budget deck of `golden/terms.tcl` was run with ngspice on the spectroscopy channel at tt and 27 C on 2026-12-24 (Ch 2 pF). It gave the figures in the table below.

| Quantity | Condition | Value |
|---|---|---|
| turn-off step | input_min | 0.2853 mV |
| turn-off step | input_max | 0.2895 mV |
| overlap charge | input_min | 4.06e-16 C |
| channel share | input_min | 1.65e-16 C |
| turn-off term | line at zero | +0.284 mV |
| drain term | slope times input_max | +0.0052 mV |
| slow-peak current | middle level | 2.98 nA |
| channel's gain | middle level | 140.5 |
| ideal-gain gate | middle level | 2.733 V |
| finite-gain term | middle level | -3.774 mV |
| CMRR term | input_min | -0.0927 mV |
| CMRR term | input_max | +0.0084 mV |
| source step | input_max | 43.4 mV |
| drain step | input_max | 87.4 mV |
| gate charge dQg | input_max | 1.60e-15 C |
| M1's release Qm1 | input_max | 0.24e-15 C |
| edge term (Cc) | input_max | -0.680 mV |
| Ci term | middle level to input_max | -0.044 mV |

## 6 Values at the spectroscopy channel

`bin/golden size` writes `build/NAME/equations.txt`, with the inputs of the equations above and the tool's results. `notes/derivation.py --values FILE` evaluates the `CLAIMED` forms at those inputs. `tests/derivation.test` holds every result of the tool within 1e-9 relative of them: Eqs. 1, 2, 3, 10, 11 (paper and refined), the trade, 13, 17, 18 (bound and peak term), C.7 and C.9. The forms of Section 5 take measured inputs, so the comparison leaves them out.

## 7 Where the derivation departs from the paper's text

1. A.1 needs A0 gm ro >> 1. The text states >= 1.
2. A.3 differentiates Eq. 1. The text cites Eq. 2.
3. A.5 prints A0 / omega_a >= (VDD - VT) / (8 V'imax). The derivation gives <=, which is the condition that Eq. 16 states.
4. The text after A.5 says that it translates into Eq. 17. It translates into Eq. 16.
5. B.2 prints (1 + A0 gm R) under the root. In the limit of B.1 it multiplies the root.
6. The least damping with Rh is sqrt(omega_a Ch Rh), at A0 gm Rh = 1. Eq. 17 becomes Rh >= 1 / (omega_a Ch), while the paper prints 4 / (omega_a Ch). The sizing code uses the derived form.
7. The text after B.2 says that it leads to Eq. 18. It leads to Eq. 17.
8. Section 2.3.2 names the stability condition (19) and swaps (16) and (17) in its numerical example: the Ch Rh lower bound is Eq. 17 and the upper bound is Eq. 18.
9. C.8 is derived "from Eq. (3)" in the text. It follows from Eq. 2. C.8 also prints mu_E for mu_p.
10. Eq. 16, A.5 and C.9 print V_D for VDD.
11. Section 2.2.2 cites Eq. 12 for the offset requirement, where the offset equation is Eq. 10.
12. Eq. 15 is printed with a minus sign, while the budget takes the gate's rise after the peak as a positive error. On a triangular peak at V'imax, the speed invariant measures -84.8 mV, dominated by the current-mirror loop's lag of lambda Ch V'imax / gm before the peak. That holds neither sign's size. It stays a listed miss (`invariants/misses`) until a velocity-error form is derived.
13. Eqs. 11 and 12 print the Cc error as positive, with the edge dVi as an amplitude. A falling input edge through Cc pulls the hold node down, so the error is negative.
14. The text before Eq. 5 writes Qch ~ Cox (VDD - Vg - VT) without W L, which Eq. 5 itself includes.
