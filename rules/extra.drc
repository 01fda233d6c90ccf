# Extra SKY130 rules

# Check the arguments
raise "extra.drc: give the layout with -rd input=FILE.gds" unless $input
raise "extra.drc: give the report with -rd report=FILE.lyrdb" unless $report
raise "extra.drc: #{$input} does not exist" unless File.file?($input)

# Read the rule table
rules_path = $rules && !$rules.empty? ? $rules : File.join(File.dirname(__FILE__), "sky130.rules")
raise "extra.drc: cannot read the rule table #{rules_path}" unless File.file?(rules_path)
rule_lines = File.readlines(rules_path).each_with_index.map { |raw, index| [raw, index + 1] }

# Take values from the table, never from this script, so that the table stays
# the one source. A garbled or missing line stops the run.
rule_value = lambda do |name, kind|
  found = {}
  rule_lines.each do |raw, number|
    fields = raw.split("#", 2)[0].split
    next if fields.empty? || fields[0] != name
    where = "#{rules_path}:#{number}"
    raise "#{where}: expected name, scope, layers, kind, value and section" if fields.size < 6
    scope, text = fields[1], fields[4]
    raise "#{where}: unknown scope #{scope.inspect}" unless %w[all sc].include?(scope)
    raise "#{where}: #{name} must be a #{kind} rule, not #{fields[3]}" unless fields[3] == kind
    raise "#{where}: value #{text.inspect} is not a number" unless text =~ /\A\d+(\.\d+)?\z/
    raise "#{where}: rule #{name} (#{scope}) repeats line #{found[scope][1]}" if found[scope]
    found[scope] = [text.to_f, number]
  end
  raise "#{rules_path}: rule #{name} is missing" if found.empty?
  (found["sc"] || found["all"])[0]
end

# Open the layout and the report
if $topcell && !$topcell.empty?
  source($input, $topcell)
else
  source($input)
end
report("zone-knit extra rules", $report)

# Layers
diff = polygons(65, 20)
tap = polygons(65, 44)
poly = polygons(66, 20)
licon = polygons(66, 44)
psdm = polygons(94, 20)

# licon.9
# A licon inside or touching psdm has no spacing to measure, so it is
# reported whole beside the edge pairs of the separation check.
licon_psdm = rule_value.call("licon.9", "spacing")
message = "licon.9 : min. poly licon spacing to psdm : #{licon_psdm} um"
poly_licon = licon.interacting(poly).not_overlapping(diff).not_overlapping(tap)
poly_licon.not_interacting(psdm).separation(psdm, licon_psdm.um, euclidian).output("licon.9", message)
poly_licon.interacting(psdm).output("licon.9", message)
