# lvtpinv.tcl -- a test family, not part of the library: an inverter whose
# devices are both low-Vt (pfet_01v8_lvt at L = 0.35 um), so that the test
# suite builds a cell with the low pFET row (anvil::plow) that no released
# cell uses, and checks it where kit HVT cells stand around it
# (tests/parts/plow.tcl).  The second circuit asks for a low-Vt pFET wider
# than the row holds and must be refused.

anvil::family lvtpinv -drives {1 2} -circuit anvil::cells::lvtpinv -doc "test: low-Vt inverter"

namespace eval anvil::cells {}
proc anvil::cells::lvtpinv {drive vt ccp} {
    # drive 1: the widest low-Vt pFET finger; drive 2: one too wide
    set wp [expr {$drive == 1 ? 0.65 : 1.0}]
    # devices
    anvil::cmos i A -n {VGND Y} -p {VPWR Y} -wn 0.42 -wp $wp -vtn lvt -vtp lvt
    # pins
    anvil::pins -in {A} -out {Y}
}
