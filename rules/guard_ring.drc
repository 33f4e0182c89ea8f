# Guard ring rule of rl_tile: the p+ substrate ring tied to VSS around the pixels and the column bias
#   klayout -b -r rules/guard_ring.drc -rd input=GDS -rd top_cell=CELL -rd report=FILE.lyrdb
#
# KLayout exits 0 even when this script stops on an error, so a caller must read the report.

source($input, $top_cell)
report("Guard ring of #{$top_cell}", $report)
flat

# The kit's rules that the ring's contacts are drawn with (lib/rainlight/rules.tcl), in um
LICON_SIZE = 0.17    # licon.1
LICON_SPACE = 0.17   # licon.2
MCON_SIZE = 0.17     # mcon.1
MCON_SPACE = 0.19    # mcon.2
# Half of the widest gap bridged when the inner edge is found, in um
CLOSE = 0.5

diffusion = input(65, 20)
tap = input(65, 44)
poly = input(66, 20)
licon = input(66, 44)
li1 = input(67, 20)
mcon = input(67, 44)
met1 = input(68, 20)
vss = labels(68, 5).texts("VSS") + labels(68, 16).texts("VSS")

dbu = source.layout.dbu
to_dbu = lambda { |um| (um / dbu).round }
wrap = lambda { |region| DRC::DRCLayer::new(self, region) }

# The ring is the tap shape with the largest bounding box (the first in KLayout's order of the
# merged shapes when two are alike). Its inner edge is the hole left once gaps of up to
# 2 * CLOSE are bridged, so that a cut ring fails closed alone.
ring_polygon = nil
tap.merged.data.each do |polygon|
  if ring_polygon.nil? || polygon.bbox.area > ring_polygon.bbox.area
    ring_polygon = polygon
  end
end
everything = (diffusion + tap + poly + li1 + met1).data.bbox
everything = RBA::Box::new(0, 0, 1, 1) if everything.empty?

ring_region = RBA::Region::new
ring_region.insert(ring_polygon) if ring_polygon
ring = wrap.call(ring_region)
inner_region = ring_region.sized(to_dbu.call(CLOSE)).sized(-to_dbu.call(CLOSE)).holes
inner = wrap.call(inner_region)
whole = wrap.call(RBA::Region::new(everything))

# closed: one polygon of tap with exactly one hole
if ring_polygon.nil?
  whole.output("closed", "closed: the ring is one loop of tap with no gap (no tap at all)")
elsif ring_polygon.holes != 1
  ring.output("closed", "closed: the ring is one loop of tap with no gap (#{ring_polygon.holes} holes in the largest tap shape)")
else
  polygons.output("closed", "closed: the ring is one loop of tap with no gap")
end

# The ring's width, from its box and its inner edge's box
if inner_region.is_empty?
  width = nil
else
  outer_box = ring_region.bbox
  inner_box = inner_region.bbox
  width = [inner_box.left - outer_box.left, inner_box.bottom - outer_box.bottom,
           outer_box.right - inner_box.right, outer_box.top - inner_box.top].min
end

# Cuts along the ring's centre line at the drawn spacing, with metal over it. A square of half
# side (ring width + cut + space) is left out at each corner and each end, where the drawn
# arrays stop.
def along(name, about, width, ring_region, ring_polygon, cuts, metal, size, space, to_dbu, wrap, whole)
  if width.nil? || width < to_dbu.call(size)
    whole.output(name, "#{about} (no ring with an inner edge to follow)")
    return
  end
  centre = ring_region.sized(-(width / 2 - 2))
  reach = width + to_dbu.call(size + space)
  corners = RBA::Region::new
  ([ring_polygon.each_point_hull.to_a] + (0...ring_polygon.holes).map { |n| ring_polygon.each_point_hole(n).to_a }).each do |points|
    points.each { |point| corners.insert(RBA::Box::new(point.x - reach, point.y - reach, point.x + reach, point.y + reach)) }
  end
  on_ring = cuts.data & ring_region
  covered = on_ring.sized(to_dbu.call(space / 2.0))
  missing = (centre - corners) - covered
  missing += centre - metal.data
  wrap.call(missing).output(name, about)
end

along("contacted", "contacted: licon along the ring's whole length at #{LICON_SPACE} um spacing, with li1 over it",
      width, ring_region, ring_polygon, licon, li1, LICON_SIZE, LICON_SPACE, to_dbu, wrap, whole)
along("strapped", "strapped: mcon along the ring's whole length at #{MCON_SPACE} um spacing, with met1 over it",
      width, ring_region, ring_polygon, mcon, met1, MCON_SIZE, MCON_SPACE, to_dbu, wrap, whole)

# tied: the ring's met1 carries the VSS label
if ring_polygon.nil?
  whole.output("tied", "tied: the ring's met1 carries the VSS label (no ring)")
else
  ring_licon = licon.and(ring)
  ring_li1 = li1.interacting(ring_licon)
  ring_mcon = mcon.and(ring_li1)
  ring_met1 = met1.interacting(ring_mcon)
  if ring_met1.interacting(vss).is_empty?
    ring.output("tied", "tied: the ring's met1 carries the VSS label")
  else
    polygons.output("tied", "tied: the ring's met1 carries the VSS label")
  end
end

# encloses: diffusion and poly inside the inner edge
(diffusion + poly).not(inner).output("encloses", "encloses: every diffusion and poly shape lies inside the ring's inner edge")
