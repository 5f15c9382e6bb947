# DTC and reference buffer: design failures

- **Switched caps with the channel on a code line lost 7 % of their weight.** The first load
  was a gate cap whose channel a minimum code inverter pulled to a rail; on a node edge the
  channel charge bounced that line, and the bounce grew with the cap. Cause: the code line's
  drive did not scale with the cap. Fix: a transmission gate to a plate of equal n and p gate
  caps, its gates held by two local inverters a cell; the off load also fell from about 45 %
  to about 12 % of the on load, which halved the delay at code 0.
- **Loads on one node did not add: code 127 read 49 ps more than its bits.** Bits 6..0 shared
  one node; a node's delay grows faster than its load because the plate follows a slow edge
  more closely through the switch. Fix: switches with half the cap's width (the superposition
  error of two equal loads on one node fell from 31 ps to 11 ps), and bits 6 and 5 on nodes of
  their own; only bits 4..0 (31 units) share a node.
- **The three smallest switched loads weighed 2 to 3 units each.** The plate-side junctions of
  a minimum switch alone outweigh one unit (2.7 ps at tt). Fix: bits 2..0 are plain gate caps
  on the node with their channel on a local code line, trimmed by length.
- **Adjacent loaded nodes' delays added at ss: bit 9 read 515.5 units against 4 × 128.** One
  inverter between loaded nodes passed part of the slow edge on to the next driver, whose delay
  then depended on both loads. Fix: three inverters after each cap_128 node; bit 9 now reads
  512.0 units at ss, tt and ff. The delay at code 0 rose from 1.2 to 1.7 ns at tt.
- **Open (first cut): inl_ps is 7.0 ps at ss against ±5 ps.** The bench's figure takes the line
  from the bits' superposition, and at ss the loads of bits 4..0 on one node add up to 2.3 units
  more than their separate weights, so the directly measured full and whole codes sit off the
  superposed line. Not fixed yet: candidates are three inverters after a8 and a9 as well, and a
  trim of the bits 4..0 group at ss and tt together.
