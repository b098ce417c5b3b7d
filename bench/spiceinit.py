"""The ngspice start-up file that the command benches write into their run folder.

signoff's header for a command bench carries no OSDI lines, so each bench loads the kit's compiled device models
(PSP 103 MOS, r3_cmc resistors, MOS varactors) here, on one thread.
"""
import os


def write(path):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    with open(path, "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            f.write(f"osdi {osdi}/{m}.osdi\n")
