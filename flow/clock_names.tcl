# CTS names its buffers after the clock net in[0], with bare brackets that
# the final report's SPEF reader can't match, so the clock tree would be timed
# without parasitics. The brackets are replaced after the tree is built.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
  set name [$object getName]
  if { [regexp {^clk(buf|net)_.*[^\\]\[} $name] } {
    $object rename [string map {[ _ ] _} $name]
  }
}
