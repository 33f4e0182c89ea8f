# Small layouts for the guard ring rule, one GDS per case in $out (top cell ring_case)
#   klayout -b -r tests/cases/guard_ring/draw.rb -rd out=FOLDER

DIFF = [65, 20]
TAP = [65, 44]
POLY = [66, 20]
LICON = [66, 44]
LI1 = [67, 20]
MCON = [67, 44]
MET1 = [68, 20]
MET1_LABEL = [68, 5]

# The ring as the tile draws it: 0.5 um wide, 0.6 um from what it holds, contacts at the kit's
# least spacing, the side arms' contacts kept off the corners
RING = 0.5
INNER = [0.0, 0.0, 12.0, 8.0]
LICON_SIZE, LICON_SPACE = 0.17, 0.17
MCON_SIZE, MCON_SPACE = 0.17, 0.19

def nm(um)
  (um * 1000).round
end

class Case
  def initialize(name)
    @name = name
    @layout = RBA::Layout::new
    @layout.dbu = 0.001
    @top = @layout.create_cell("ring_case")
  end

  def box(layer, x1, y1, x2, y2)
    index = @layout.layer(*layer)
    @top.shapes(index).insert(RBA::Box::new(nm(x1), nm(y1), nm(x2), nm(y2)))
  end

  def label(layer, text, x, y)
    index = @layout.layer(*layer)
    @top.shapes(index).insert(RBA::Text::new(text, nm(x), nm(y)))
  end

  def write(folder)
    @layout.write(File.join(folder, "#{@name}.gds"))
  end
end

# Cuts of one size and spacing along a strip, from its lower left end
def cuts(strip, size, space)
  x1, y1, x2, y2 = strip
  found = []
  if x2 - x1 >= y2 - y1
    y = (y1 + y2 - size) / 2
    x = x1
    while x + size <= x2 + 1e-9
      found << [x, y, x + size, y + size]
      x = (x + size + space).round(3)
    end
  else
    x = (x1 + x2 - size) / 2
    y = y1
    while y + size <= y2 + 1e-9
      found << [x, y, x + size, y + size]
      y = (y + size + space).round(3)
    end
  end
  found
end

# Shapes of a ring: {layer => [boxes]}; options change one thing
def ring(options = {})
  ix1, iy1, ix2, iy2 = INNER
  ox1, oy1, ox2, oy2 = ix1 - RING, iy1 - RING, ix2 + RING, iy2 + RING
  arms = [[ox1, oy1, ox2, iy1], [ox1, iy2, ox2, oy2], [ox1, oy1, ix1, oy2], [ix2, oy1, ox2, oy2]]
  inset = (RING - LICON_SIZE) / 2
  corner = inset + LICON_SPACE
  strips = [[ox1 + inset, oy1 + inset, ox2 - inset, iy1 - inset],
            [ox1 + inset, iy2 + inset, ox2 - inset, oy2 - inset],
            [ox1 + inset, iy1 + corner, ix1 - inset, iy2 - corner],
            [ix2 + inset, iy1 + corner, ox2 - inset, iy2 - corner]]
  shapes = Hash.new { |hash, key| hash[key] = [] }
  arms.each do |arm|
    shapes[LI1] << arm
    shapes[MET1] << arm
  end
  if options[:gap]
    # the left arm cut at mid-height
    gap_y = ((iy1 + iy2) / 2).round(3)
    shapes[TAP] += [arms[0], arms[1], arms[3], [ox1, oy1, ix1, gap_y], [ox1, (gap_y + options[:gap]).round(3), ix1, oy2]]
  else
    shapes[TAP] += arms
  end
  strips.each_with_index do |strip, side|
    licons = cuts(strip, LICON_SIZE, LICON_SPACE)
    mcons = cuts(strip, MCON_SIZE, MCON_SPACE)
    if side == 0 && options[:missing]
      # one contact group (licon and mcon) left out halfway along the bottom arm
      middle = (strip[0] + strip[2]) / 2
      licons.reject! { |cut| cut[0] <= middle && middle <= cut[2] + LICON_SPACE }
      mcons.reject! { |cut| cut[0] <= middle && middle <= cut[2] + MCON_SPACE }
    end
    if side == 0 && options[:shift]
      # from the middle on, licons one grid step further apart
      middle = (strip[0] + strip[2]) / 2
      licons.map! { |cut| cut[0] > middle ? [cut[0] + 0.005, cut[1], cut[2] + 0.005, cut[3]] : cut }
      licons.reject! { |cut| cut[2] > strip[2] }
    end
    shapes[LICON] += licons
    shapes[MCON] += mcons
  end
  shapes
end

# What the ring holds: a transistor and a substrate tap strip; offset moves the transistor's
# diffusion left, so that at offset 1.0 its left edge lies on the ring's inner edge
def devices(offset = 0.0)
  left = 1.0 - offset
  {DIFF => [[left, 2.0, left + 2.0, 3.0]], POLY => [[left + 0.8, 1.7, left + 1.1, 3.3]], TAP => [[1.0, 5.0, 11.0, 5.5]]}
end

def draw(folder, name, parts, label = true, order = :ring_first)
  drawing = Case::new(name)
  parts = parts.reverse if order == :ring_last
  parts.each do |shapes|
    shapes.each { |layer, boxes| boxes.each { |coordinates| drawing.box(layer, *coordinates) } }
  end
  drawing.label(MET1_LABEL, "VSS", INNER[0] - RING / 2, INNER[1] - RING / 2) if label
  drawing.write(folder)
end

folder = $out or raise "give the output folder with -rd out=FOLDER"
draw(folder, "closed", [ring, devices])
draw(folder, "closed_ring_last", [ring, devices], true, :ring_last)
draw(folder, "gap", [ring(gap: 0.005), devices])
draw(folder, "missing_contact", [ring(missing: true), devices])
draw(folder, "licon_spread", [ring(shift: true), devices])
draw(folder, "device_on_edge", [ring, devices(1.0)])
draw(folder, "device_outside", [ring, devices(1.005)])
draw(folder, "untied", [ring, devices], false)
draw(folder, "no_ring", [devices])
