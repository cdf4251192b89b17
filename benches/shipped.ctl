* shipped.ctl: the code this part ships with in the deck's range, from the trim table (benches/trim_table.inc,
* which the deck includes)
* in: variable fnom (the range's nominal f, Hz); out: variable code
.control
let cship = @vship500[dc]
if $fnom < 400e3
  let cship = @vship250[dc]
end
if cship < 0
  echo "shipped: error: benches/trim_table.inc has no code for this process and passives"
  quit
end
set code = "$&cship"
.endc
