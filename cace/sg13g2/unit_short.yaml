# ----------------------------------------------------------------------------
# unit_short.yaml  CACE datasheet of the SG13G2 unit cell, short form
# ----------------------------------------------------------------------------

# Written by cellsizer/cace.tcl: cellsizer cace sg13g2
# Limits from signoff/seg6_sg13g2.limits.toml, bias from sizes/sg13g2.tcl

name: unit
description: Unit current cell of seg6 with M1 as two halves and a regulated cascode, SG13G2, tt and two extreme corners
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ../..
  schematic: xschem/sg13g2
  netlist: build/cace/sg13g2/netlist
  templates: cace/sg13g2/templates
  runs: build/cace/sg13g2/runs

pins:
  VBN:
    description: Gate of the current source M1
    direction: inout
    type: signal
  VSA:
    description: Source and n-well of the booster MA
    direction: inout
    type: signal
  VBA:
    description: Gate of the booster sink MN
    direction: inout
    type: signal
  GP:
    description: Gate of the switch M4 to OUTP
    direction: input
    type: digital
  GN:
    description: Gate of the switch M5 to OUTN
    direction: input
    type: digital
  G3:
    description: Gate of the calibration switch M3A
    direction: input
    type: digital
  OUTP:
    description: Positive current output
    direction: inout
    type: signal
  OUTN:
    description: Negative current output
    direction: inout
    type: signal
  CBUS:
    description: Comparator input bus
    direction: inout
    type: signal
  VSS:
    description: Ground
    direction: inout
    type: ground

default_conditions:
  corner:
    typical: tt
  vdd:
    unit: V
    typical: 1.20
  temperature:
    unit: °C
    typical: 27

parameters:
  output_tt:
    description: Output resistance over vout_lo to VDD and the compliance edge, corner tt
    spec:
      rout_min:
        display: Least output resistance, vout_lo to VDD
        unit: MOhm
        minimum:
          value: 10
      edge_v:
        display: Compliance edge, output resistance at 10 MOhm
        unit: V
        maximum:
          value: 0.50
    tool:
      ngspice:
        template: output.sch
        format: ascii
        suffix: .data
        variables: [rout_min, edge_v]
        spiceinit_path: cace/sg13g2/templates/spiceinit
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        unit: V
        enumerate: [1.20]
      temperature:
        unit: °C
        enumerate: [27]
  output_ss:
    description: Output resistance over vout_lo to VDD and the compliance edge, corner ss
    spec:
      rout_min:
        display: Least output resistance, vout_lo to VDD
        unit: MOhm
        minimum:
          value: 10
      edge_v:
        display: Compliance edge, output resistance at 10 MOhm
        unit: V
        maximum:
          value: 0.50
    tool:
      ngspice:
        template: output.sch
        format: ascii
        suffix: .data
        variables: [rout_min, edge_v]
        spiceinit_path: cace/sg13g2/templates/spiceinit
    conditions:
      corner:
        enumerate: [ss]
      vdd:
        unit: V
        enumerate: [1.08]
      temperature:
        unit: °C
        enumerate: [-40]
  output_ff:
    description: Output resistance over vout_lo to VDD and the compliance edge, corner ff
    spec:
      rout_min:
        display: Least output resistance, vout_lo to VDD
        unit: MOhm
        minimum:
          value: 10
      edge_v:
        display: Compliance edge, output resistance at 10 MOhm
        unit: V
        maximum:
          value: 0.50
    tool:
      ngspice:
        template: output.sch
        format: ascii
        suffix: .data
        variables: [rout_min, edge_v]
        spiceinit_path: cace/sg13g2/templates/spiceinit
    conditions:
      corner:
        enumerate: [ff]
      vdd:
        unit: V
        enumerate: [1.32]
      temperature:
        unit: °C
        enumerate: [125]
  sigma:
    description: Unit-current mismatch, one fixed-seed run of many cells
    spec:
      sigma_rel:
        display: Unit-current sigma/I, 200 cells, seed 4
        unit: '%'
        maximum:
          value: 1
    tool:
      ngspice:
        template: sigma.sch
        format: ascii
        suffix: .data
        variables: [sigma_rel]
        spiceinit_path: cace/sg13g2/templates/spiceinit
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        unit: V
        enumerate: [1.20]
      temperature:
        unit: °C
        enumerate: [27]
