# encoding: utf-8
#==============================================================================
# template.rb            Rails, taps, wells and thick oxide
#==============================================================================

require_relative "tech"
require_relative "route"

#------------------------------------------------------------------------------
# Template geometry
#------------------------------------------------------------------------------

# um, the ptap local to a half and the rest in cell coordinates
RAIL_HALF_WIDTH  = 0.22    # VSS at y = 0, VDD at y = 3.78
PTAP_ACTIV       = [-0.15, 0.15]
PTAP_PSD         = [-0.18, 0.18]
PSD_OVERHANG     = 0.13    # pSD.c1 and pSD.k in a lone site
NTAP_ACTIV       = [3.63, 3.93]
NTAP_CONT        = [3.70, 3.86]
TAP_PITCH        = 0.48
TAP_OFFSET       = 0.24
NWELL_BAND       = [1.60, 5.96]
NWELL_OVERHANG   = 0.62    # NW.e1 around tie Activ at the cell edge
TGO_BAND         = [-0.42, 7.98]
TGO_OVERHANG     = 0.27    # TGO.a past the tap Activ

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

module Template
  module_function

  def tap_xs(canvas)
    count = (canvas.width / TAP_PITCH).round
    (0...count).map { |k| TAP_OFFSET + TAP_PITCH * k }
  end

  def rails(canvas)
    w = canvas.width
    [:bottom, :top].each do |half|
      canvas.box(:metal1, 0, -RAIL_HALF_WIDTH, w, RAIL_HALF_WIDTH, half)
      canvas.box(:metal1, 0, -RAIL_HALF_WIDTH, w, RAIL_HALF_WIDTH, half, PIN_DATATYPE)
      canvas.text(:metal1, "VSS", w / 2, 0, half)
    end
    canvas.box(:metal1, 0, HALF_HEIGHT - RAIL_HALF_WIDTH, w, HALF_HEIGHT + RAIL_HALF_WIDTH)
    canvas.box(:metal1, 0, HALF_HEIGHT - RAIL_HALF_WIDTH, w, HALF_HEIGHT + RAIL_HALF_WIDTH,
               nil, PIN_DATATYPE)
    canvas.text(:metal1, "VDD", w / 2, HALF_HEIGHT)
  end

  def ptaps(canvas)
    w = canvas.width
    half_cont = CUT_SIZE / 2
    [:bottom, :top].each do |half|
      canvas.box(:activ, 0, PTAP_ACTIV[0], w, PTAP_ACTIV[1], half)
      canvas.box(:psd, -PSD_OVERHANG, PTAP_PSD[0], w + PSD_OVERHANG, PTAP_PSD[1], half)
      tap_xs(canvas).each do |x|
        canvas.box(:cont, x - half_cont, -half_cont, x + half_cont, half_cont, half)
      end
    end
  end

  def ntap(canvas)
    w = canvas.width
    half_cont = CUT_SIZE / 2
    canvas.box(:activ, 0, NTAP_ACTIV[0], w, NTAP_ACTIV[1])
    tap_xs(canvas).each do |x|
      canvas.box(:cont, x - half_cont, NTAP_CONT[0], x + half_cont, NTAP_CONT[1])
    end
  end

  def wells(canvas)
    w = canvas.width
    canvas.box(:nwell, -NWELL_OVERHANG, NWELL_BAND[0], w + NWELL_OVERHANG, NWELL_BAND[1])
    canvas.box(:thickgateox, -TGO_OVERHANG, TGO_BAND[0], w + TGO_OVERHANG, TGO_BAND[1])
  end

  def draw(canvas)
    rails(canvas)
    ptaps(canvas)
    ntap(canvas)
    wells(canvas)
    canvas
  end

  # The block draws the cell's devices and returns their right extent. A
  # first pass on a canvas of trial_sites measures the width that the lanes
  # need; the second draws on the template at that width in whole sites.
  def fit(name, trial_sites)
    right  = yield(Canvas.new(name, trial_sites * SITE_WIDTH))
    width  = ((right / SITE_WIDTH - 1e-6).ceil * SITE_WIDTH).round(2)
    canvas = Canvas.new(name, width)
    draw(canvas)
    yield(canvas)
    canvas
  end
end
