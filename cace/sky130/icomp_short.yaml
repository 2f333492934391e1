# ----------------------------------------------------------------------------
# icomp_short.yaml CACE datasheet of the SKY130 comparator, short form
# ----------------------------------------------------------------------------

# Written by cellsizer/cace.tcl: cellsizer cace sky130
# Limits from signoff/seg6_sky130.limits.toml, bias from sizes/sky130.tcl

name: icomp
description: Current comparator of the seg6 calibration loop, SKY130, tt and two extreme corners
PDK: sky130A
cace_format: 5.2

paths:
  root: ../..
  schematic: xschem/sky130
  netlist: build/cace/sky130/netlist
  templates: cace/sky130/templates
  runs: build/cace/sky130/runs

pins:
  IBIAS:
    description: Bias current input, 4 uA sunk
    direction: inout
    type: signal
  CBUS:
    description: Comparator input bus from the selected cell
    direction: inout
    type: signal
  CREF:
    description: Node S, pulled by the reference unit
    direction: inout
    type: signal
  CRST:
    description: Reset, high during reset
    direction: input
    type: digital
  COUT:
    description: Decision, high when the cell current exceeds the reference
    direction: output
    type: digital
  VDD:
    description: Supply
    direction: inout
    type: power
  VSS:
    description: Ground
    direction: inout
    type: ground

default_conditions:
  corner:
    typical: tt
  vdd:
    unit: V
    typical: 1.80
  temperature:
    unit: °C
    typical: 27

parameters:
  decision_tt:
    description: Decision time of each sign at +-32 nA after reset, and CBUS, corner tt
    spec:
      decide_pos_ns:
        display: Decision time, +32 nA
        unit: ns
        maximum:
          value: 500
      decide_neg_ns:
        display: Decision time, -32 nA
        unit: ns
        maximum:
          value: 500
      cbus_v:
        display: Least CBUS voltage in the decision windows
        unit: V
        minimum:
          value: 0.70
    tool:
      ngspice:
        template: decision.sch
        format: ascii
        suffix: .data
        variables: [decide_pos_ns, decide_neg_ns, cbus_v]
        spiceinit_path: cace/sky130/templates/spiceinit
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        unit: V
        enumerate: [1.80]
      temperature:
        unit: °C
        enumerate: [27]
  decision_ss:
    description: Decision time of each sign at +-32 nA after reset, and CBUS, corner ss
    spec:
      decide_pos_ns:
        display: Decision time, +32 nA
        unit: ns
        maximum:
          value: 500
      decide_neg_ns:
        display: Decision time, -32 nA
        unit: ns
        maximum:
          value: 500
      cbus_v:
        display: Least CBUS voltage in the decision windows
        unit: V
        minimum:
          value: 0.70
    tool:
      ngspice:
        template: decision.sch
        format: ascii
        suffix: .data
        variables: [decide_pos_ns, decide_neg_ns, cbus_v]
        spiceinit_path: cace/sky130/templates/spiceinit
    conditions:
      corner:
        enumerate: [ss]
      vdd:
        unit: V
        enumerate: [1.62]
      temperature:
        unit: °C
        enumerate: [-40]
  decision_ff:
    description: Decision time of each sign at +-32 nA after reset, and CBUS, corner ff
    spec:
      decide_pos_ns:
        display: Decision time, +32 nA
        unit: ns
        maximum:
          value: 500
      decide_neg_ns:
        display: Decision time, -32 nA
        unit: ns
        maximum:
          value: 500
      cbus_v:
        display: Least CBUS voltage in the decision windows
        unit: V
        minimum:
          value: 0.70
    tool:
      ngspice:
        template: decision.sch
        format: ascii
        suffix: .data
        variables: [decide_pos_ns, decide_neg_ns, cbus_v]
        spiceinit_path: cace/sky130/templates/spiceinit
    conditions:
      corner:
        enumerate: [ff]
      vdd:
        unit: V
        enumerate: [1.98]
      temperature:
        unit: °C
        enumerate: [125]
