# ============================================================================
# lna.yaml    CACE datasheet of the wideband LNA
# ============================================================================

# The supply, the port impedance, the DC blocks and the band stand in
# design/lna/targets.tcl. `make` writes the datasheet that CACE runs,
# build/cace/lna.yaml, with each TARGETS{name} replaced by that target of
# build/targets/lna.json.

name: lna
description: Inductorless current-reuse wideband LNA, 0.7 to 4.6 GHz at 1.2 V, with enable
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: design/lna
  templates: design/lna
  layout: build/gds
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/documentation

pins:
  IN:
    description: RF input, DC-coupled, 50 ohm source through the board's DC block
    type: signal
    direction: input
  OUT:
    description: RF output into 50 ohm
    type: signal
    direction: output
  EN:
    description: Enable, high biases the amplifier, low takes it to leakage
    type: digital
    direction: input
    Vmin: 0
    Vmax: TARGETS{supply}
  VDD:
    description: Supply
    type: power
    direction: inout
    Vmin: TARGETS{supply}
    Vmax: TARGETS{supply}
  VSS:
    description: Ground
    type: ground
    direction: inout

default_conditions:
  vdd:
    display: VDD
    description: Supply voltage
    unit: V
    typical: TARGETS{supply}
  port_ohm:
    display: Port impedance
    description: Impedance of both ports of the rf bench, and of the source and the load of the wake bench
    unit: Ω
    typical: TARGETS{port_ohm}
  dc_block_least:
    display: Least DC block
    description: The board's least DC block, which the rf bench holds
    unit: F
    typical: TARGETS{dc_block_least}
  dc_block_largest:
    display: Largest DC block
    description: The board's largest DC block, which the wake bench holds
    unit: F
    typical: TARGETS{dc_block_largest}
  band_low_hz:
    display: Wake tone
    description: Frequency of the tone of the wake bench, the lower band edge
    unit: Hz
    typical: TARGETS{band_low_hz}
  corner:
    display: Corner
    description: MOS corner, with the resistor and capacitor corners beside it
    typical: mos_tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27

parameters:
  rf:
    display: RF
    description: S-parameters, noise figure and supply power, 0.7 to 4.6 GHz
    spec:
      power:
        display: Power
        description: total supply power with EN high, bias included
        unit: mW
        minimum:
          value: 2.0
        maximum:
          value: 11.7
      s11:
        display: S11
        description: input match, worst point across the band
        unit: dB
        maximum:
          value: -10
      s21:
        display: S21
        description: forward gain, lowest point across the band
        unit: dB
        minimum:
          value: 10.8
      nf:
        display: NF
        description: noise figure with a 50 ohm source, worst point across the band
        unit: dB
        maximum:
          value: 5.88
      k:
        display: K
        description: Rollett stability factor, lowest point across the band
        minimum:
          value: 1
      delta:
        display: Delta
        description: magnitude of the S-parameter determinant, highest point across the band
        maximum:
          value: 1
      s12:
        display: S12
        description: reverse isolation, worst point across the band
        unit: dB
        maximum:
          value: -30
      s21_peak:
        display: S21 peak
        description: peak forward gain (stretch)
        unit: dB
        minimum:
          value: 15.3
          fail: false
      fom:
        display: FOM
        description: figure of merit of the reference paper, equation 13 (stretch)
        minimum:
          value: 9.67
          fail: false
    tool:
      ngspice:
        template: tb_rf.sch
        format: ascii
        suffix: .data
        variables: [power, s11, s21, nf, k, delta, s12, s21_peak, fom]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      temperature:
        enumerate: [-40, 27, 85]

  wake:
    display: Wake
    description: Sleep power with EN low and wake time after EN rises
    spec:
      sleep:
        display: Sleep power
        description: total supply power with EN low
        unit: µW
        maximum:
          value: 2
      wake:
        display: Wake time
        description: time from the EN rising edge until the gain stays within 1 dB of its final value (stretch)
        unit: ns
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_wake.sch
        format: ascii
        suffix: .data
        variables: [sleep, wake]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ss, mos_ff]
      temperature:
        enumerate: [-40, 27, 85]
