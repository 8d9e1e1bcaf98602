Two layout builds at once
=========================

With a second circuit fault in signoff/stadua.toml, both faults' builds ran ``make layout`` at
the same time in their copies of the tree, and one failed on import of the kit's PCell library
(``FileNotFoundError: /tmp/via_stack_code_pre.py``). The library preprocesses its via-stack
module into a file of fixed name in the temporary folder and deletes it after loading, so the
second build lost the file to the first. signoff counts a failed build as no catch, and the
faults check failed with weak_driver_pulldown uncaught.

layout/stadua_core.py now points Python's temporary folder at a fresh folder of its own before
it imports the library, and removes it on exit, so two drawings never share that file. Commit
9603458 first did this with TMPDIR in the Makefile, which left a hand run of the script exposed.
Seen in a clean-clone CI run of commit 5293939.
