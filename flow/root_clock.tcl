# The stock CTS step clones each clock inverter next to every register it drives. The logic's clock has one
# inversion at its root, so that inverter is kept single and the tree is built on its output.
set root [[ord::get_db_block] findInst root.root]
if { $root == "NULL" } {
  error "root_clock: no root inverter root.root in the design"
}
$root setDoNotTouch 1
