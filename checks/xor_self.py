# xor_self.py -- planted damage for the XOR check: a renamed copy of the
# kit's sky130_fd_sc_hd__inv_1 is fed to checks/xor.py, which must report
# it equal to a kit cell.
#   klayout -b -r checks/xor_self.py
import os
import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
pdk = os.environ["PDK_ROOT"]
kit = pya.Layout()
kit.read(os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds"))
src = kit.cell("sky130_fd_sc_hd__inv_1")
ly = pya.Layout()
ly.dbu = kit.dbu
top = ly.create_cell("anvil_sc_hd__copy_of_inv_1")
top.copy_tree(src)
out = os.path.join(root, "build", "plant", "copy_of_inv_1.gds")
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
g = {"cells": out, "out": ""}
exec(open(os.path.join(root, "checks", "xor.py")).read(), g)
