# Fault builds: the kit's PCell library raced on a shared temporary file

**Seen.** The CI run of commit abc7e6c (`bash .ci/run` on a clean clone, 2026-12-26) ended in SIGNOFF FAIL on
pudgem: the fault trim_segment_swap was "no catch" because its build, `make layout` in signoff's copy of the
project, failed in the kit's PCell library: "FileNotFoundError: No such file or directory:
'/tmp/via_stack_code_pre.py'" (sg13g2_pycell_lib/__init__.py, line 244). The two CI runs before it, on commits
aabbb91 and cffe28a with the same layout scripts, caught all three faults.

**Cause.** On loading, the library preprocesses each PCell module into the temporary folder under a fixed name
(`<module>_pre.py`), imports it and deletes it. signoff builds its three faults' copies at the same time, so
one copy's klayout deleted via_stack_code_pre.py while another's was about to import it. Which run loses depends
on timing alone.

**Fix.** `make layout` (and `make layout-png`) give each klayout run the tree's own temporary folder, TMPDIR =
build/tmp under the tree being built, which the library takes through Python's tempfile; each fault copy has
its own. The layouts are unchanged (the same areas and tracks are printed).
