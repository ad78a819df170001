#--------------------------------------------------------------
# cace/ablo_top.yaml — CACE 2.x datasheet of the whole oscillator ablo_top (format 5.2): the SHORT SET of
# the top-level benches of record (cace/templates/tb_top_static.sch, tb_top_startup.sch, tb_top_off.sch).
# Run it with scripts/run_top_cace.tcl, never bare: the wrapper writes the spiral models the templates
# include (runs/spiral_ct/, four levels above each run folder), runs CACE in batch, and turns the raw
# per-run figures into spec rows with the same code as the plain-ngspice runner
# (scripts/lib/top_bench.tcl); scripts/check_spec.tcl judges them, not CACE.
#
# CACE runs the product of each parameter's conditions, so each parameter below is one corner (or a
# seed list) of the short set. scripts/run_top_benches.tcl --short reads THIS file for its short set,
# so the two runners run the same conditions. The start-up parameters come first: they take longest. The reasons for each corner are in that runner's header.
# The full matrix (405 PVT corners x L margins, every code at the bounding corners, 30 seeds) is run
# by the plain runner only (scripts/run_top_benches.tcl --full): a product over every condition
# would be 97 200 runs.
#
# Each simulation takes `jobs: 1` permit of CACE -j (one ngspice thread, set num_threads=1 in the templates).
# Condition values are passed as text: mos/cap/res name the kit corner libraries (tt_mismatch,
# typ_mismatch = Monte Carlo), lscale names the spiral model file (L x lscale), seed is .option seed
# (the mismatch draw; on nominal corners it only fixes the start-up noise). CACE's own limits below copy
# spec/ablo_spec.tcl where one limit holds for every run of a parameter; the datasheet never uses
# CACE's verdict.
#--------------------------------------------------------------

name: ablo_top
description: Ablo duty-cycled 2.4 GHz LC oscillator, whole chip at schematic level (IHP SG13G2)
PDK: ihp-sg13g2

cace_format: 5.2

authorship:
  designer: Ablo project
  company: Ablo
  creation_date: 2026
  license: Apache 2.0

paths:
  root: ..
  schematic: blocks/ablo_top/xschem
  netlist: build/top/cace/netlist
  templates: cace/templates
  runs: build/top/cace/runs

pins:
  EN:
    description: duty-cycle gate, high = on
    type: digital
    direction: input
  BAND[3:0]:
    description: band code, BAND[3] = MSB, code 0 = highest frequency
    type: digital
    direction: input
  VDD:
    description: supply 1.2 V +/- 10 %
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout
  TANKP:
    description: tank, positive side
    type: signal
    direction: inout
  TANKN:
    description: tank, negative side
    type: signal
    direction: inout
  CLK:
    description: CMOS clock
    type: digital
    direction: output

parameters:
  # ---- tb_top_startup: settling from EN and the average current at 1 % duty ---------------------------
  startup_typ:
    display: Start-up bench, typical, code 15 (lowest tank Rp, slowest growth)
    spec:
      tsf_s: {display: EN to 0.1 % of final frequency, unit: ns, maximum: {value: 250}}
      tsa_s: {display: EN to 10 % of final amplitude, unit: ns, maximum: {value: 250}}
      iavg_a: {display: average current at 1 % duty, unit: uA, maximum: {value: 32}}
    tool:
      ngspice:
        template: tb_top_startup.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [tsf_s, tsa_s, iavg_a, f_fin_hz, v_fin, iact_a, ioffpre_a, ioffend_a, tdelay_s, ncyc, ioffmid_a]
    conditions:
      mos: {enumerate: [tt]}
      cap: {enumerate: [typ]}
      res: {enumerate: [typ]}
      vdd: {enumerate: [1.2]}
      temperature: {enumerate: [27]}
      lscale: {enumerate: [1]}
      code: {enumerate: [15]}
      seed: {enumerate: [1]}

  startup_slow:
    display: Start-up bench, longest pre-charge (sf, rppd and cmim wcs, 1.08 V, -40 C), code 15
    spec:
      tsf_s: {display: EN to 0.1 % of final frequency, unit: ns, maximum: {value: 250}}
      tsa_s: {display: EN to 10 % of final amplitude, unit: ns, maximum: {value: 250}}
      iavg_a: {display: average current at 1 % duty, unit: uA, maximum: {value: 32}}
    tool:
      ngspice:
        template: tb_top_startup.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [tsf_s, tsa_s, iavg_a, f_fin_hz, v_fin, iact_a, ioffpre_a, ioffend_a, tdelay_s, ncyc, ioffmid_a]
    conditions:
      mos: {enumerate: [sf]}
      cap: {enumerate: [wcs]}
      res: {enumerate: [wcs]}
      vdd: {enumerate: [1.08]}
      temperature: {enumerate: [-40]}
      lscale: {enumerate: [1]}
      code: {enumerate: [15]}
      seed: {enumerate: [1]}

  startup_fast:
    display: Start-up bench, most current and shortest pre-charge (ff, bcs, 1.32 V, 85 C), code 15
    spec:
      tsf_s: {display: EN to 0.1 % of final frequency, unit: ns, maximum: {value: 250}}
      tsa_s: {display: EN to 10 % of final amplitude, unit: ns, maximum: {value: 250}}
      iavg_a: {display: average current at 1 % duty, unit: uA, maximum: {value: 32}}
    tool:
      ngspice:
        template: tb_top_startup.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [tsf_s, tsa_s, iavg_a, f_fin_hz, v_fin, iact_a, ioffpre_a, ioffend_a, tdelay_s, ncyc, ioffmid_a]
    conditions:
      mos: {enumerate: [ff]}
      cap: {enumerate: [bcs]}
      res: {enumerate: [bcs]}
      vdd: {enumerate: [1.32]}
      temperature: {enumerate: [85]}
      lscale: {enumerate: [1]}
      code: {enumerate: [15]}
      seed: {enumerate: [1]}

  # ---- tb_top_static: band, swing, currents, duty -------------------------------------------------
  static_typ:
    display: Static bench, typical, codes around the MSB step and the band edges
    spec:
      vpp: {display: swing, unit: V, minimum: {value: 0.6}}
      iact_a: {display: active current, unit: mA, maximum: {value: 3.0}}
      icore_a: {display: core current, unit: mA, maximum: {value: 2.4}}
    tool:
      ngspice:
        template: tb_top_static.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [f_hz, vpp, icore_a, iact_a, duty_pct, fdrift, nclk, nin]
    conditions:
      mos: {enumerate: [tt]}
      cap: {enumerate: [typ]}
      res: {enumerate: [typ]}
      vdd: {enumerate: [1.2]}
      temperature: {enumerate: [27]}
      lscale: {enumerate: [1]}
      code: {enumerate: [0, 7, 8, 15]}
      seed: {enumerate: [1]}

  static_band_lo:
    display: Static bench, highest code-15 frequency (ff, cap bcs, 1.32 V, -40 C, L -5 %)
    spec:
      vpp: {display: swing, unit: V, minimum: {value: 0.6}}
    tool:
      ngspice:
        template: tb_top_static.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [f_hz, vpp, icore_a, iact_a, duty_pct, fdrift, nclk, nin]
    conditions:
      mos: {enumerate: [ff]}
      cap: {enumerate: [bcs]}
      res: {enumerate: [bcs]}
      vdd: {enumerate: [1.32]}
      temperature: {enumerate: [-40]}
      lscale: {enumerate: [0.95]}
      code: {enumerate: [14, 15]}
      seed: {enumerate: [1]}

  static_band_hi:
    display: Static bench, lowest code-0 frequency (ss, cap wcs, 1.08 V, 85 C, L +5 %), codes 4-5 the largest in-band step
    spec:
      vpp: {display: swing, unit: V, minimum: {value: 0.6}}
    tool:
      ngspice:
        template: tb_top_static.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [f_hz, vpp, icore_a, iact_a, duty_pct, fdrift, nclk, nin]
    conditions:
      mos: {enumerate: [ss]}
      cap: {enumerate: [wcs]}
      res: {enumerate: [wcs]}
      vdd: {enumerate: [1.08]}
      temperature: {enumerate: [85]}
      lscale: {enumerate: [1.05]}
      code: {enumerate: [0, 4, 5]}
      seed: {enumerate: [1]}

  static_swing:
    display: Static bench, least swing (ss, cap and res wcs, 1.08 V, 85 C, L -5 %, code 15)
    spec:
      vpp: {display: swing, unit: V, minimum: {value: 0.6}}
    tool:
      ngspice:
        template: tb_top_static.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [f_hz, vpp, icore_a, iact_a, duty_pct, fdrift, nclk, nin]
    conditions:
      mos: {enumerate: [ss]}
      cap: {enumerate: [wcs]}
      res: {enumerate: [wcs]}
      vdd: {enumerate: [1.08]}
      temperature: {enumerate: [85]}
      lscale: {enumerate: [0.95]}
      code: {enumerate: [15]}
      seed: {enumerate: [1]}

  static_current:
    display: Static bench, most current (ff, cap and res bcs, 1.32 V, 85 C, code 0)
    spec:
      iact_a: {display: active current, unit: mA, maximum: {value: 3.0}}
      icore_a: {display: core current, unit: mA, maximum: {value: 2.4}}
    tool:
      ngspice:
        template: tb_top_static.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [f_hz, vpp, icore_a, iact_a, duty_pct, fdrift, nclk, nin]
    conditions:
      mos: {enumerate: [ff]}
      cap: {enumerate: [bcs]}
      res: {enumerate: [bcs]}
      vdd: {enumerate: [1.32]}
      temperature: {enumerate: [85]}
      lscale: {enumerate: [1]}
      code: {enumerate: [0]}
      seed: {enumerate: [1]}

  static_duty_skew:
    display: Static bench, duty at the trip-point skew corner sf 85 C 1.08 V (clock buffer README)
    tool:
      ngspice:
        template: tb_top_static.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [f_hz, vpp, icore_a, iact_a, duty_pct, fdrift, nclk, nin]
    conditions:
      mos: {enumerate: [sf]}
      cap: {enumerate: [typ]}
      res: {enumerate: [typ]}
      vdd: {enumerate: [1.08]}
      temperature: {enumerate: [85]}
      lscale: {enumerate: [1]}
      code: {enumerate: [8]}
      seed: {enumerate: [1]}

  static_mc:
    display: Static bench, Monte Carlo (mismatch), tt 27 C 1.2 V, code 8 (mid band)
    tool:
      ngspice:
        template: tb_top_static.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [f_hz, vpp, icore_a, iact_a, duty_pct, fdrift, nclk, nin]
    conditions:
      mos: {enumerate: [tt_mismatch]}
      cap: {enumerate: [typ_mismatch]}
      res: {enumerate: [typ_mismatch]}
      vdd: {enumerate: [1.2]}
      temperature: {enumerate: [27]}
      lscale: {enumerate: [1]}
      code: {enumerate: [8]}
      seed: {enumerate: [1, 2, 3, 4, 5]}

  # ---- tb_top_off: off current ------------------------------------------------------------------------
  off_27:
    display: Off bench (EN low), 27 C, tt/ss/ff at 1.2/1.08/1.32 V
    spec:
      ioff_a: {display: off current, unit: uA, maximum: {value: 1.0}}
    tool:
      ngspice:
        template: tb_top_off.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [ioff_a]
    conditions:
      mos: {enumerate: [tt, ss, ff]}
      cap: {enumerate: [typ]}
      res: {enumerate: [typ]}
      vdd: {enumerate: [1.08, 1.2, 1.32]}
      temperature: {enumerate: [27]}
      lscale: {enumerate: [1]}
      code: {enumerate: [0]}
      seed: {enumerate: [1]}

  off_85:
    display: Off bench (EN low), 85 C, for information (the row holds at 27 C)
    tool:
      ngspice:
        template: tb_top_off.sch
        jobs: 1
        format: ascii
        suffix: .data
        variables: [ioff_a]
    conditions:
      mos: {enumerate: [ff]}
      cap: {enumerate: [typ]}
      res: {enumerate: [typ]}
      vdd: {enumerate: [1.32]}
      temperature: {enumerate: [85]}
      lscale: {enumerate: [1]}
      code: {enumerate: [0]}
      seed: {enumerate: [1]}
