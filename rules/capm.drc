# sky130 periphery rule capm.10: capm must not straddle nwell, diff, tap, poly, li1 and met1

source($input, $top_cell)
report("capm.10, the project's own rule script", $report)

# the rule exempts capm over capm_2t.dg, but neither sky130A.lyp nor sky130A.map
# in the kit names that layer, and the exemption is left out
capm = input(89, 44)

# straddle markers
# a layer that is present under a capm must cover it whole, and it straddles the
# capm where one of its merged edges runs through the capm's inside. inside_part
# leaves out edges on the capm outline, because a layer that covers the capm
# exactly, or only abuts it, is legal.
{
  "nwell" => [64, 20],
  "diff" => [65, 20],
  "tap" => [65, 44],
  "poly" => [66, 20],
  "li1" => [67, 20],
  "met1" => [68, 20],
}.each do |name, (layer, datatype)|
  input(layer, datatype).edges.inside_part(capm)
    .output("capm.10.#{name}", "capm.10: #{name} edge runs inside capm (capm straddles #{name})")
end
