# encoding: utf-8
#==============================================================================
# oms_lsbuf_integrator.rb  Reference LSBUF cell layout
#==============================================================================

require_relative "lib/rows"
require_relative "lib/trunks"

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

# um, as in cells/oms_lsbuf_integrator.spice; P5 and N5 are one unit of two.
# C1 is drawn 6 um wide at the schematic's area: at 6.2 um its Metal5 and
# TopMetal1 come closer than M5.b and TM1.b to those of the row above.
CN1   = { w: 6.4,   l: 0.6, ng: 16  }
CP1   = { w: 19.6,  l: 0.5, ng: 20  }
P1    = { w: 31.36, l: 2.0, ng: 32  }
P2    = { w: 39.2,  l: 0.5, ng: 40  }
N1    = { w: 8.0,   l: 2.0, ng: 20  }
N2    = { w: 16.0,  l: 0.6, ng: 40  }
P5    = { w: 31.36, l: 2.0, ng: 32  }
P6    = { w: 62.72, l: 0.5, ng: 64  }
P7    = { w: 62.72, l: 0.5, ng: 64  }
P8    = { w: 7.84,  l: 0.5, ng: 8   }
P9    = { w: 7.84,  l: 0.5, ng: 8   }
N10   = { w: 16.0,  l: 0.6, ng: 40  }
N11   = { w: 8.0,   l: 2.0, ng: 20  }
N3    = { w: 3.2,   l: 0.6, ng: 8   }
N5    = { w: 8.0,   l: 2.0, ng: 20  }
N6    = { w: 16.0,  l: 0.6, ng: 40  }
N7    = { w: 16.0,  l: 0.6, ng: 40  }
N8    = { w: 3.2,   l: 0.6, ng: 8   }
N9    = { w: 3.2,   l: 0.6, ng: 8   }
P10   = { w: 31.36, l: 0.5, ng: 32  }
P11   = { w: 31.36, l: 2.0, ng: 32  }
P3    = { w: 7.84,  l: 0.5, ng: 8   }
N4    = { w: 160.0, l: 0.6, ng: 400 }
N4A   = { w: 88.0,  l: 0.6, ng: 220 }
P4    = { w: 401.8, l: 0.5, ng: 410 }
C1    = { w: 6.0,   l: 115.55 }
RD    = { w: 1.0,   l: 34.76 }

# lanes from the left; N4A and N4 follow the NMOS lanes, P4 ends the PMOS lanes
LOWER_NMOS = { n2: N2, n1: N1, cn1: CN1, n11: N11, n10: N10, n3: N3 }
LOWER_PMOS = { p5a: P5, p5b: P5, p6: P6, p7: P7, p8: P8, p9: P9 }
UPPER_NMOS = { n5a: N5, n5b: N5, n6: N6, n7: N7, n8: N8, n9: N9 }
UPPER_PMOS = { p11: P11, p10: P10, p3: P3, p2: P2, p1: P1, cp1: CP1 }

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

# um; an HV PCell's Activ is ng finger pitches of L + 0.38 plus 0.30
FINGER_SPACE  = 0.38
ACTIV_EXTRA   = 0.30

# um, signal pins: Metal2 stubs over the lower PMOS lane after its devices
PIN_NETS      = %w[CBIAS_N CBIAS_P NBIAS2 PBIAS2 CNTR NBIAS1 PBIAS1 N_EN_N P_EN]
PIN_PITCH     = 0.48
PIN_OFFSET    = 0.24
PIN_CLEAR     = 1.0             # first stub from the last PMOS device
PIN_STUB      = [2.25, 3.25]    # local y

# um, trunk tracks on Metal4, cell y
TRACKS        = (1..17).map { |k| (0.205 + 0.41 * k).round(3) }
EDGE_METAL    = 0.105           # Metal2 to Metal4 from the cell edge, half of Mn.b

# um, taps and joins
TAP_CLEAR     = 1.5             # tap column from a device's left edge
TAP_DRAIN     = 1.0             # tap column before the last drain column
GATE_TAP_SPAN = 3.0             # Metal2 track of an output gate tap
WIDE_GAP      = 0.30            # between wide metals of two nets

# um, output stage: cell y unless local
PAD_WIDTH     = 3.20            # PAD pin on Metal2 to Metal4, along x
PAD_SPAN      = [0.60, 6.96]    # PAD pin along y
PAD_METAL3    = [0.60, 3.40]    # local y, PAD bus of a half
PAD_EXIT      = 1.00            # Metal3 bar across both PAD buses at the right edge, along x
VSS_METAL4    = [0.14, 1.75]    # local y, VSS bus of a half
VDD_METAL4    = [2.00, 5.56]    # VDD bus
VSS_STRIP     = [0.145, 0.345]  # local y, Metal2 and Metal3 over the VSS feeds
VDD_STRIP     = [3.68, 3.88]    # Metal2 and Metal3 over the VDD feeds
VDD_PITCH     = 0.96            # VDD feed vias along the rail
CUT_PITCH     = 0.48            # via arrays, Vn.a plus Vn.b1

# um, C1 and the SUM island beside it
ISLAND        = [1.0, 2.0]      # Metal5 under the TopVia1, along x and y
ISLAND_GAP    = 0.30            # island to the bottom plate
MIM_PLATE     = 0.60            # MIM.c, bottom plate past the MIM
TOPVIA        = 0.42            # TV1.a
TOPVIA_RIM    = 0.42            # TV1.d, TopMetal1 around a TopVia1

def activ_width(spec)
  (spec[:ng] * (spec[:l] + FINGER_SPACE) + ACTIV_EXTRA).round(4)
end

def lane_length(specs)
  specs.sum { |s| activ_width(s) } + DEVICE_SPACE * (specs.size - 1)
end

# device of ng fingers cut from spec, with the same finger width
def part(spec, ng)
  { w: (spec[:w] * ng / spec[:ng]).round(4), l: spec[:l], ng: ng }
end

def centre(box)
  Route.nearest((box[0] + box[2]) / 2)
end

# pin stubs after the lower PMOS lane, with one free slot after the last
def pin_span
  PIN_CLEAR + PIN_PITCH * (PIN_NETS.size + 1)
end

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

# N4 and P4 are split evenly between the halves and N4A so that both NMOS
# lanes end together; the width follows the longer lane
def floorplan
  lower_x  = DEVICE_MARGIN
  lower_n  = lower_x + lane_length(LOWER_NMOS.values)
  upper_n  = DEVICE_MARGIN + lane_length(UPPER_NMOS.values)

  n4 = [part(N4, (N4[:ng] + 1) / 2), part(N4, N4[:ng] / 2)]
  p4 = [part(P4, (P4[:ng] + 1) / 2), part(P4, P4[:ng] / 2)]
  pitch = N4A[:l] + FINGER_SPACE
  skew  = (upper_n + activ_width(n4[1]) - lower_n - activ_width(n4[0])) / pitch
  lower = ((N4A[:ng] + skew) / 2).round.clamp(1, N4A[:ng] - 1)
  n4a   = [part(N4A, lower), part(N4A, N4A[:ng] - lower)]

  n_end = [lower_n + activ_width(n4a[0]) + activ_width(n4[0]),
           upper_n + activ_width(n4a[1]) + activ_width(n4[1])].max + 2 * DEVICE_SPACE + DEVICE_MARGIN

  # PAD lies at the left end of N4 or P4, whichever is longer, with the
  # PDRV tap, RD, the pin stubs and the PMOS devices to its left, and C1
  # and its island over them
  p_small = [PMOS_MARGIN + lane_length(LOWER_PMOS.values) + pin_span + RD[:l] + 2 * RESISTOR_END,
             PMOS_MARGIN + lane_length(UPPER_PMOS.values)].max
  output  = [n4.map { |s| activ_width(s) }.max + DEVICE_MARGIN, p4.map { |s| activ_width(s) }.max + PMOS_MARGIN].max
  c1      = C1[:l] + 2 * MIM_PLATE + ISLAND_GAP + ISLAND[0] + EDGE_WIDE - PAD_WIDTH
  x_pin   = [p_small + PIN_CLEAR + GATE_TAP_SPAN + WIDE_GAP, c1].max
  width   = ([n_end, x_pin + output].max / SITE_WIDTH - 1e-6).ceil * SITE_WIDTH
  { width: width.round(2), lower_x: lower_x, n4: n4, n4a: n4a, p4: p4 }
end

# devices in a lane from x on, one Activ space apart
def lane(canvas, type, half, x, specs, d)
  specs.each do |key, spec|
    dev = Rows.mos(canvas, type, x: x, half: half, **spec)
    unless (dev.act_right - dev.act_left - activ_width(spec)).abs < 1e-6
      raise "#{canvas.name}: #{type} #{spec} drew #{dev.act_right - dev.act_left} um of Activ, " \
            "not #{activ_width(spec)}"
    end
    d[key] = dev
    x = Rows.after(dev)
  end
  x
end

def place(canvas, plan)
  a, b = :bottom, :top
  d = {}
  w = canvas.width

  # amplifiers, sources and clamp
  lane(canvas, :nmos, a, plan[:lower_x], LOWER_NMOS, d)
  lane(canvas, :pmos, a, PMOS_MARGIN, LOWER_PMOS, d)
  lane(canvas, :nmos, b, DEVICE_MARGIN, UPPER_NMOS, d)
  lane(canvas, :pmos, b, PMOS_MARGIN, UPPER_PMOS, d)

  # output stage: N4A after the NMOS devices, N4 and P4 at the right edge
  [[a, :n3, 0], [b, :n9, 1]].each do |half, last, k|
    n4a = plan[:n4a][k]
    n4  = plan[:n4][k]
    p4  = plan[:p4][k]
    d[[:n4a, half]] = Rows.nmos(canvas, x: Rows.after(d[last]), half: half, **n4a)
    d[[:n4, half]]  = Rows.nmos(canvas, x: Route.nearest(w - DEVICE_MARGIN - activ_width(n4)), half: half, **n4)
    d[[:p4, half]]  = Rows.pmos(canvas, x: Route.nearest(w - PMOS_MARGIN - activ_width(p4)), half: half, **p4)
  end
  d
end

#------------------------------------------------------------------------------
# Damping resistor
#------------------------------------------------------------------------------

# RD runs along x after the pin stubs, raised over N4A in the lower half
# and midway between its gate heads and the NWell notch; SUM takes the
# head nearer C1's island, and each head gets a Metal2 post for the router
def damping(canvas, d)
  x   = Route.up(d[:p9].act_right + pin_span)
  y   = Route.nearest((RESISTOR_RAISED + RESISTOR_NOTCHED - RD[:w]) / 2)
  res = Rows.resistor(canvas, "rppd", x: x, y: y, half: :bottom, w: RD[:w], l: RD[:l], along: :x, raised: true)
  posts = res.ends.each_with_index.map do |(x1, y1, x2, y2), k|
    xc = Route.nearest((x1 + x2) / 2)
    Rows.head_via(canvas, res, k, xc, Route.nearest((y1 + y2) / 2), upper: nil)
    Route.vwire(canvas, :metal2, xc, y1, y2, METAL_WIDTH, res.half)
    Landings.post(canvas, res.half, [xc - METAL_WIDTH / 2, y1, xc + METAL_WIDTH / 2, y2])
  end
  { res: res, sum: posts[0], cntr: posts[1] }
end

#------------------------------------------------------------------------------
# Lane wiring
#------------------------------------------------------------------------------

def join(canvas, dev, bars, y, width)
  Rows.join_bars(canvas, dev.half, y, width, bars)
end

# gap bars of neighbours, or the gate pads of a pad-last and a pad-first one
def join_gap(canvas, left, right, a, b)
  Route.hwire(canvas, :metal2, a, b, left.gate_y, GATE_TRACK_WIDTH, left.half)
end

def wire_lanes(canvas, d)
  w = {}

  # lower NMOS: N2, N1 (ND2 and SUM), CN1, N11, N10 (NCAS), N3
  w[:n2]  = Rows.wire(canvas, d[:n2])
  w[:n1]  = Rows.wire_split(canvas, d[:n1])
  Rows.source_to_drain(canvas, d[:n1], w[:n1][:source], d[:n2])
  w[:cn1] = Rows.wire_split(canvas, d[:cn1], pad: :last)
  join_gap(canvas, d[:n1], d[:cn1], w[:n1][:drain][2], w[:cn1][:drain][0])
  w[:n11] = Rows.wire(canvas, d[:n11])
  w[:n10] = Rows.wire_split(canvas, d[:n10])
  Rows.source_to_drain(canvas, d[:n10], w[:n10][:source], d[:n11])
  w[:n3]  = Rows.wire(canvas, d[:n3])

  # lower PMOS: P5 units (TL1), P6 and P7 sources (TL1), P8 (ND4), P9
  w[:p5a] = Rows.wire(canvas, d[:p5a])
  w[:p5b] = Rows.wire(canvas, d[:p5b])
  join(canvas, d[:p5a], [w[:p5a][:drain], w[:p5b][:drain]], PMOS_DRAIN_Y, DRAIN_BAR_WIDTH)
  join(canvas, d[:p5a], [w[:p5a][:gate], w[:p5b][:gate]], PMOS_GATE_Y, GATE_TRACK_WIDTH)
  w[:p6]  = Rows.wire_split(canvas, d[:p6])
  Rows.source_to_drain(canvas, d[:p6], w[:p6][:source], d[:p5b])
  w[:p7]  = Rows.wire_split(canvas, d[:p7])
  join(canvas, d[:p6], [w[:p6][:source], w[:p7][:source]], PMOS_OUTER_Y, OUTER_BAR_WIDTH)
  w[:p8]  = Rows.wire_split(canvas, d[:p8], pad: :last)
  join_gap(canvas, d[:p7], d[:p8], w[:p7][:drain][2], w[:p8][:drain][0])
  w[:p9]  = Rows.wire_split(canvas, d[:p9])
  join_gap(canvas, d[:p8], d[:p9], centre(w[:p8][:gate]), centre(w[:p9][:gate]))

  # upper NMOS: N5 units (TL2), N6 and N7 sources (TL2), N8 (ND6), N9
  w[:n5a] = Rows.wire(canvas, d[:n5a])
  w[:n5b] = Rows.wire(canvas, d[:n5b])
  join(canvas, d[:n5a], [w[:n5a][:drain], w[:n5b][:drain]], NMOS_DRAIN_Y, DRAIN_BAR_WIDTH)
  join(canvas, d[:n5a], [w[:n5a][:gate], w[:n5b][:gate]], NMOS_GATE_Y, GATE_TRACK_WIDTH)
  w[:n6]  = Rows.wire_split(canvas, d[:n6])
  Rows.source_to_drain(canvas, d[:n6], w[:n6][:source], d[:n5b])
  w[:n7]  = Rows.wire_split(canvas, d[:n7])
  join(canvas, d[:n6], [w[:n6][:source], w[:n7][:source]], NMOS_OUTER_Y, OUTER_BAR_WIDTH)
  w[:n8]  = Rows.wire_split(canvas, d[:n8], pad: :last)
  join_gap(canvas, d[:n7], d[:n8], w[:n7][:drain][2], w[:n8][:drain][0])
  w[:n9]  = Rows.wire_split(canvas, d[:n9])
  join_gap(canvas, d[:n8], d[:n9], centre(w[:n8][:gate]), centre(w[:n9][:gate]))

  # upper PMOS: P11, P10 (PCAS), P3, P2, P1 (ND1 and SUM), CP1
  w[:p11] = Rows.wire(canvas, d[:p11])
  w[:p10] = Rows.wire_split(canvas, d[:p10])
  Rows.source_to_drain(canvas, d[:p10], w[:p10][:source], d[:p11])
  w[:p3]  = Rows.wire(canvas, d[:p3])
  w[:p2]  = Rows.wire(canvas, d[:p2])
  w[:p1]  = Rows.wire_split(canvas, d[:p1])
  Rows.source_to_drain(canvas, d[:p1], w[:p1][:source], d[:p2])
  w[:cp1] = Rows.wire_split(canvas, d[:cp1], pad: :last)
  join_gap(canvas, d[:p1], d[:cp1], w[:p1][:drain][2], w[:cp1][:drain][0])
  w
end

#------------------------------------------------------------------------------
# Output stage
#------------------------------------------------------------------------------

# N4A and N4 on one gate bar per half, N4 and P4 drains on bars, sources on
# the rails; returns the gate taps and the PAD pin's x
def wire_output(canvas, d)
  taps = {}
  x_pin = Route.nearest([:bottom, :top].flat_map { |h| [d[[:n4, h]], d[[:p4, h]]] }.map(&:act_left).min)

  [:bottom, :top].each do |half|
    n4a, n4, p4 = d[[:n4a, half]], d[[:n4, half]], d[[:p4, half]]

    Rows.columns_to_rail(canvas, n4a)
    Rows.gate_bar(canvas, n4a)
    [n4, p4].each do |dev|
      Rows.sources_to_rail(canvas, dev)
      Rows.gate_bar(canvas, dev)
      Rows.drain_bar(canvas, dev)
    end
    Rows.join_gate_bars(canvas, [n4a, n4])

    # NDRV on N4A's first fingers, PDRV on P4's gate bar run out left of PAD
    x = n4a.act_left + GATE_TAP_SPAN
    taps[[:ndrv, half]] = Rows.gate_track(canvas, n4a, n4a.act_left, x, finger: 1)
    x2 = x_pin - WIDE_GAP
    x1 = Route.nearest(x2 - GATE_TAP_SPAN)
    Rows.extend_gate_bar(canvas, p4, x1)
    xv = Route.nearest(x1 + VIA_SIZE / 2 + VIA_ENDCAP)
    Route.via(canvas, 1, xv, PMOS_GATE_Y, half, lower: :x, upper: nil)
    canvas.box(:metal2, x1, PMOS_GATE_Y - GATE_TRACK_WIDTH / 2, x2, PMOS_GATE_Y + GATE_TRACK_WIDTH / 2, half)
    taps[[:pdrv, half]] = [x1, PMOS_GATE_Y - GATE_TRACK_WIDTH / 2, x2, PMOS_GATE_Y + GATE_TRACK_WIDTH / 2]
  end
  [taps, x_pin]
end

# Metal3 PAD buses over both halves, the PAD pin on Metal2 to Metal4 at
# their left end, a Metal3 exit bar across both at the right edge, and
# Metal4 VSS and VDD buses fed from the rails by via columns at every N4
# source and along the VDD rail; returns the counts
def output_buses(canvas, d, x_pin, router)
  w      = canvas.width
  count  = Hash.new(0)
  x_end  = w - EDGE_WIDE
  x_exit = Route.nearest(x_end - PAD_EXIT)
  x_bus  = Route.nearest(x_pin + PAD_WIDTH + WIDE_GAP)
  pin    = [x_pin, PAD_SPAN[0], x_pin + PAD_WIDTH, PAD_SPAN[1]]

  # PAD: buses, exit bar, pin and the cuts between them
  [:bottom, :top].each do |half|
    box = canvas.box(:metal3, x_pin, PAD_METAL3[0], x_end, PAD_METAL3[1], half)
    router.block(:metal3, box.left, box.bottom, box.right, box.top, "PAD")
  end
  canvas.box(:metal3, x_exit, PAD_SPAN[0], x_end, PAD_SPAN[1])
  router.block(:metal3, x_exit, PAD_SPAN[0], x_end, PAD_SPAN[1], "PAD")
  [:metal2, :metal3, :metal4].each do |metal|
    Route.pin(canvas, metal, "PAD", *pin)
    router.block(metal, *pin, "PAD") unless metal == :metal2
  end
  xs = (0..).lazy.map { |k| pin[0] + 0.30 + CUT_PITCH * k }.take_while { |x| x <= pin[2] - 0.30 + 1e-9 }.to_a
  ys = (0..).lazy.map { |k| pin[1] + 0.30 + CUT_PITCH * k }.take_while { |y| y <= pin[3] - 0.30 + 1e-9 }.to_a
  xs.product(ys).each do |x, y|
    [2, 3, 4].each do |level|
      Route.via(canvas, level, Route.nearest(x), Route.nearest(y), nil, lower: nil, upper: nil)
      count[[:pin, level]] += 1
    end
  end

  # PAD: one Via2 on each drain bar at every source column under the bus
  [:bottom, :top].each do |half|
    [d[[:n4, half]], d[[:p4, half]]].each do |dev|
      dev.sources.each do |x|
        next if x < dev.drains.min || x > dev.drains.max || x < x_pin + PAD_WIDTH + 0.30
        Route.via(canvas, 2, x, dev.drain_y, half, lower: nil, upper: nil)
        count[[:drain_via2, dev.type]] += 1
      end
      count[[:drain_via1, dev.type]] += dev.drains.size
    end
  end

  # VSS: Metal2 and Metal3 strips over the rail feeds and a Metal4 bus
  [:bottom, :top].each do |half|
    [:metal2, :metal3].each do |metal|
      box = canvas.box(metal, x_bus, VSS_STRIP[0], x_end, VSS_STRIP[1], half)
      router.block(metal, box.left, box.bottom, box.right, box.top, "VSS") if metal == :metal3
    end
    bus = Route.pin(canvas, :metal4, "VSS", x_bus, VSS_METAL4[0], x_end, VSS_METAL4[1], half)
    router.block(:metal4, bus.left, bus.bottom, bus.right, bus.top, "VSS")
    n4 = d[[:n4, half]]
    y  = (VSS_STRIP[0] + VSS_STRIP[1]) / 2
    n4.sources.each do |x|
      next if x < x_bus + 0.30 || x > x_end - 0.30
      Route.via(canvas, 1, x, y, half, lower: :x, upper: nil)
      Route.via(canvas, 2, x, y, half, lower: nil, upper: nil)
      Route.via(canvas, 3, x, y, half, lower: nil, upper: nil)
      count[:vss_feed] += 1
    end
  end

  # VDD: the same over the middle rail, between the ntap contacts, with
  # the Metal3 strip and its feeds ending short of the PAD exit bar
  strip_end = x_exit - WIDE_GAP
  { metal2: x_end, metal3: strip_end }.each do |metal, right|
    box = canvas.box(metal, x_bus, VDD_STRIP[0], right, VDD_STRIP[1])
    router.block(metal, box.left, box.bottom, box.right, box.top, "VDD") if metal == :metal3
  end
  bus = Route.pin(canvas, :metal4, "VDD", x_bus, VDD_METAL4[0], x_end, VDD_METAL4[1])
  router.block(:metal4, bus.left, bus.bottom, bus.right, bus.top, "VDD")
  x = ((x_bus + 0.30) / VDD_PITCH).ceil * VDD_PITCH
  while x <= strip_end - 0.30
    [1, 2, 3].each { |level| Route.via(canvas, level, x, HALF_HEIGHT, nil, lower: nil, upper: nil) }
    count[:vdd_feed] += 1
    x = (x + VDD_PITCH).round(3)
  end
  count
end

#------------------------------------------------------------------------------
# Feedback capacitor
#------------------------------------------------------------------------------

# C1 turned so that its length runs along x, with its bottom plate (PAD)
# ending over the PAD pin, and a Metal5 island at its left end that takes
# SUM up to the top plate through a TopVia1; returns SUM's Metal3 landing
def capacitor(canvas, x_pin, router)
  plate, tm = Rows.mim(canvas, "C1", C1, x_pin + PAD_WIDTH)

  # island and TopMetal1 run out over it
  right = Route.nearest(plate.left - ISLAND_GAP)
  left  = Route.nearest(right - ISLAND[0])
  if left < EDGE_WIDE
    raise "#{canvas.name}: no room for the SUM island left of C1 (cell too short)"
  end
  bottom = HALF_HEIGHT - ISLAND[1] / 2
  canvas.box(:metal5, left, bottom, right, bottom + ISLAND[1])
  xc  = Route.nearest((left + right) / 2)
  top = bottom + ISLAND[1] - ISLAND[0] / 2
  t   = TOPVIA / 2
  canvas.box(:topvia1, xc - t, top - t, xc + t, top + t)
  canvas.box(:topmetal1, xc - t - TOPVIA_RIM, tm.bottom, tm.left + 1.0, tm.top)

  # Via4 and Via3 below the TopVia1, down to a Metal3 pad
  y = bottom + ISLAND[0] / 2
  Route.via(canvas, 4, xc, y, nil, lower: nil, upper: nil)
  Route.via(canvas, 3, xc, y, nil, lower: :y, upper: nil)
  reach = Route.up(METAL_AREA / METAL_WIDTH / 2)
  canvas.box(:metal4, xc - PAD_SIDE, y - reach, xc + PAD_SIDE, y + reach)
  router.block(:metal4, xc - PAD_SIDE, y - reach, xc + PAD_SIDE, y + reach, "SUM")
  { landing: Landing.new(xc, xc, y, y, :metal3, nil), plate: plate, island: [left, right] }
end

#------------------------------------------------------------------------------
# Cross wiring and pins
#------------------------------------------------------------------------------

# column taps on the rail-sourced devices of a lane, as landings that draw
# themselves once a riser picks them
def taps(canvas, devs)
  devs.flat_map do |dev|
    dev.sources.select { |x| x >= dev.act_left + TAP_CLEAR && x <= dev.drains.last - TAP_DRAIN }.map do |x|
      y = canvas.y(dev.half, dev.outer_y)
      Landing.new(x, x, y, y, :metal2, ->(xx) { Rows.column_tap(canvas, dev, xx, dev.outer_y) })
    end
  end
end

# taps on any column of a dummy beyond its gate tap
def dummy_taps(canvas, dev)
  dev.columns.select { |x| x >= dev.act_left + TAP_CLEAR + GATE_TAP_SPAN && x <= dev.act_right - TAP_CLEAR }.map do |x|
    y = canvas.y(dev.half, dev.outer_y)
    Landing.new(x, x, y, y, :metal2, ->(xx) { Rows.column_tap(canvas, dev, xx, dev.outer_y) })
  end
end

def cross(canvas, d, w, gate_taps, sum, island, rd, router)
  a, b = :bottom, :top
  bar  = ->(key, part) { Landings.bar(canvas, d[key].half, w[key][part]) }
  post = ->(key, part) { Landings.post(canvas, d[key].half, w[key][part]) }

  # pin stubs, with Metal3 kept free over them for the router above
  pins  = {}
  first = ((d[:p9].act_right + PIN_CLEAR - PIN_OFFSET) / PIN_PITCH).ceil
  PIN_NETS.each_with_index do |net, k|
    x = (PIN_OFFSET + PIN_PITCH * (first + k)).round(3)
    box = Route.pin(canvas, :metal2, net, x - METAL_WIDTH / 2, PIN_STUB[0], x + METAL_WIDTH / 2, PIN_STUB[1], a)
    router.block(:metal3, box.left, box.bottom, box.right, box.top, net)
    pins[net] = Landings.post(canvas, nil, [box.left, box.bottom, box.right, box.top])
  end
  if pins.values.map(&:x2).max > gate_taps[[:pdrv, a]][0] - PIN_CLEAR
    raise "#{canvas.name}: the pin stubs run into the PDRV tap at x #{gate_taps[[:pdrv, a]][0]}"
  end
  if pins.values.map(&:x2).max > island[0] - PIN_CLEAR && pins.values.map(&:x1).min < island[1] + PIN_CLEAR
    raise "#{canvas.name}: the pin stubs run into the SUM island at x #{island[0]}"
  end
  if pins.values.map(&:x2).max + PIN_PITCH > rd[:res].outline[0]
    raise "#{canvas.name}: the pin stubs run into RD at x #{rd[:res].outline[0]}"
  end

  n4a = ->(half) { Landings.bar(canvas, half, gate_taps[[:ndrv, half]]) }
  p4  = ->(half) { Landings.bar(canvas, half, gate_taps[[:pdrv, half]]) }

  # long nets first
  router.net("SUM",     [bar.(:n1, :drain), post.(:p7, :gate), post.(:n7, :gate), bar.(:p1, :drain), sum,
                         rd[:sum]], guard: true)
  router.net("NDRV",    [bar.(:p9, :drain), bar.(:n10, :drain), bar.(:n3, :drain), n4a.(a), n4a.(b)])
  router.net("PDRV",    [bar.(:n9, :drain), bar.(:p10, :drain), bar.(:p3, :drain), p4.(a), p4.(b)])
  router.net("NBIAS1",  [pins["NBIAS1"], post.(:n1, :gate), bar.(:n11, :gate), bar.(:n5a, :gate)])
  router.net("PBIAS1",  [pins["PBIAS1"], bar.(:p5a, :gate), bar.(:p11, :gate), post.(:p1, :gate)])
  router.net("P_EN",    [pins["P_EN"], bar.(:n2, :gate), [post.(:n8, :gate), post.(:n9, :gate)], bar.(:p3, :gate)])
  router.net("N_EN_N",  [pins["N_EN_N"], bar.(:p2, :gate), [post.(:p8, :gate), post.(:p9, :gate)], bar.(:n3, :gate)])
  router.net("CNTR",    [pins["CNTR"], post.(:p6, :gate), post.(:n6, :gate), rd[:cntr]])
  router.net("CBIAS_N", [pins["CBIAS_N"], post.(:cn1, :gate)])
  router.net("CBIAS_P", [pins["CBIAS_P"], post.(:cp1, :gate)])
  router.net("NBIAS2",  [pins["NBIAS2"], post.(:n10, :gate)])
  router.net("PBIAS2",  [pins["PBIAS2"], post.(:p10, :gate)])
  router.net("ND3",     [bar.(:p6, :drain), bar.(:p9, :source)])
  router.net("ND5",     [bar.(:n6, :drain), bar.(:n9, :source)])

  # rail terminals away from their rail
  router.net("VDD_CN1", [bar.(:cn1, :source), taps(canvas, [d[:p5a], d[:p5b]])])
  router.net("VDD_N8",  [bar.(:n8, :source), taps(canvas, [d[:p11], d[:p3], d[:p2]])])
  router.net("VSS_P8",  [bar.(:p8, :source), dummy_taps(canvas, d[[:n4a, a]])])
  router.net("VSS_CP1", [bar.(:cp1, :source), dummy_taps(canvas, d[[:n4a, b]])])
  router.route
end

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

plan   = floorplan
canvas = Canvas.new("oms_lsbuf_integrator", plan[:width])
Template.draw(canvas)
d = place(canvas, plan)
rd = damping(canvas, d)
w = wire_lanes(canvas, d)
gate_taps, x_pin = wire_output(canvas, d)
router = Trunks.new(canvas, TRACKS, EDGE_METAL + PAD_REACH, x_pin - WIDE_GAP,
                    EDGE_METAL, CELL_HEIGHT - EDGE_METAL)
counts = output_buses(canvas, d, x_pin, router)
c1 = capacitor(canvas, x_pin, router)
cross(canvas, d, w, gate_taps, c1[:landing], c1[:island], rd, router)
canvas.write

fingers = d.group_by { |key, _| key.is_a?(Array) ? key[0] : key }
           .transform_values { |pairs| pairs.sum { |_, dev| dev.ng } }
puts format("oms_lsbuf_integrator: %.2f um wide, %.1f um2", plan[:width], plan[:width] * CELL_HEIGHT)
puts "oms_lsbuf_integrator: fingers #{%i[n4 n4a p4].map { |k| "#{k.upcase}=#{fingers[k]}" }.join(' ')}, " \
     "halves N4 #{plan[:n4].map { |s| s[:ng] }} N4A #{plan[:n4a].map { |s| s[:ng] }} P4 #{plan[:p4].map { |s| s[:ng] }}"
puts "oms_lsbuf_integrator: PAD pin x #{x_pin.round(3)}..#{(x_pin + PAD_WIDTH).round(3)}, C1 plate #{c1[:plate]}"
puts "oms_lsbuf_integrator: RD outline x #{rd[:res].outline[0].round(3)}..#{rd[:res].outline[2].round(3)}, " \
     "heads at x #{rd[:res].ends.map { |e| centre(e).round(3) }.join(' and ')}"
puts "oms_lsbuf_integrator: cuts #{counts.map { |k, v| "#{Array(k).join('_')}=#{v}" }.join(' ')}"
puts "oms_lsbuf_integrator: tracks used #{router.routes.map { |r| "#{r[:net]}@#{r[:track] || 'direct'}" }.join(' ')}"
