# lvtpinv.tcl -- a test family, not part of the library: an inverter whose
# pull-up is a pfet_01v8_lvt, which the row template refuses
# (tests/parts/lvtpfet.tcl).

anvil::family lvtpinv -drives {1} -circuit anvil::cells::lvtpinv -doc "test: low-Vt pFET inverter"

namespace eval anvil::cells {}
proc anvil::cells::lvtpinv {drive vt ccp} {
    # devices
    anvil::cmos i A -n {VGND Y} -p {VPWR Y} -wn 0.42 -wp 0.42 -vtn lvt -vtp lvt
    # pins
    anvil::pins -in {A} -out {Y}
}
