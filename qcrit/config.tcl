# config.tcl -- every constant of the Qcrit (SEU injection) flow, with its source.
#
# Method: docs/references/000_fc5f1c782045eaf2.txt (Deogun, Sylvester,
# Blaauw, "Gate-Level Mitigation Techniques for Neutron-Induced Soft Error
# Rate"), called "the paper" below.  Section numbers are the paper's.
# The flow reads these values only from here; the report prints them.

namespace eval qc {
    # --- strike current ---------------------------------------------------------
    # Double exponential I(t) = Q/(tf-tr) (exp(-t/tf) - exp(-t/tr)), t >= td:
    # "an exponentially pulsed current source with a fast rise time and slower
    # decay time [17]" (paper, end of section 2).  The paper gives the shape
    # but no time constants (its source [17], Freeman 1996, is not in
    # docs/references), so these two are OUR choice: 50 ps track
    # establishment and 200 ps collection, the pair used widely in circuit
    # level SEU studies of bulk CMOS of this generation.  They set the
    # absolute Qcrit; the plain-vs-hardened comparisons use the same pulse.
    variable tau_rise 50e-12
    variable tau_fall 200e-12
    # strike time after the start of the transient (DC operating point first)
    variable t_strike 100e-12
    # simulated time after the strike: 4 tau_fall (the current has fallen to
    # 2% of its peak), x ss_stretch at ss; maximum step.  Measured on fa_1 at
    # tt (every node, polarity and vector): 6 tau_fall or a 2 ps step give
    # the same Qcrit brackets; a 10 ps step moves some by one step (0.78 fC).
    variable t_after_k 4.0
    variable ss_stretch 1.5
    variable tmax 5e-12
    # integration method: gear.  With ngspice's default (trapezoidal) a
    # 120 fC strike removing charge from fa_1's p5 at ss (inputs 010) went
    # on in steps of about 1e-16 s at 332 ps and had not finished after
    # 2 min; with gear it takes under a second.  fah_1 at tt both ways:
    # every Qcrit the same or one bisection step apart (0.8 fC), P(fail)
    # within 0.001.
    variable method gear

    # --- failure criterion and load --------------------------------------------
    # "a soft error occurs when the output height reaches a value of VDD/2"
    # (paper, 3.1): any cell output crossing VDD/2 away from its resting
    # value.  Every output drives `load` (about two kit inv_1 inputs).
    variable load 5e-15

    # --- charge window and steps -----------------------------------------------
    # 20..120 fC = 1..6 MeV at 20 fC/MeV (paper, section 2); sweep step
    # 1.17 fC (paper, end of section 2).  Bisection stops when the bracket
    # is at most `tol` wide (7 runs from the full window).
    variable qmin 20e-15
    variable qmax 120e-15
    variable qstep 1.17e-15
    variable tol 1e-15

    # --- charge distribution (paper, section 2) ---------------------------------
    # Flux over 1..6 MeV fitted as f(E) = A exp(-E/t) + f0 (paper eq. 1);
    # charge = 20 fC per MeV, linear; zero below 20 fC and above 120 fC;
    # normalised to 1 over 20..120 fC.  The paper prints neither its data
    # points (JESD89 Figure 1) nor A, t, f0.  We fit eq. 1 (least squares,
    # model.tcl, at run time) to the JESD89A reference sea-level spectrum
    # (New York City, Annex A; Gordon et al., IEEE TNS 51(6), 2004):
    #   phi(E) = 1.006e-6 exp(-0.35 ln^2 E + 2.1451 ln E)
    #          + 1.011e-3 exp(-0.4106 ln^2 E - 0.667 ln E)   [n/(cm2 s MeV)]
    # sampled at fit_points MeV.  These six coefficients are quoted from
    # that standard (not present in docs/references).  Only t and f0/A
    # matter after normalisation; the report prints them and the fit R^2.
    variable spectrum {1.006e-6 -0.35 2.1451 1.011e-3 -0.4106 -0.667}
    variable fit_points {1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0}
    variable fc_per_mev 20.0

    # --- state skew (paper, 3.4) ------------------------------------------------
    # Optional: a node rests 80% of the time in one state and 20% in the
    # other instead of the input-uniform weights.
    variable skew 0.8

    # --- delay / energy penalty of hardened cells -------------------------------
    # Every sensitizing arc (char/char.tcl) of the hardened cell and its
    # plain twin at one input slew and one output load, the same for both.
    variable pen_slew 0.1
    variable pen_load 0.005

    # parallel ngspice sessions (one per node group), at most
    variable jobs 3
}
