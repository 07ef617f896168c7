source $::env(LOVPOD_ROOT)/flow/setup_repair_limit.tcl

# PIN ACCESS
# The stock global route runs pin access first, and the detailed router runs
# it again on the placement that global-route repair has changed, each about
# 20 minutes on two threads for this design. Global routing here works from
# the pin shapes, as the flow did before, and pin access runs once, in the
# detailed router.
proc pin_access { args } {
  puts "pin access left to the detailed router"
}
