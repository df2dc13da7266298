# Area doc: per-cell READMEs (cells/<cell>/README.md) and doc/library.md; their equality with
# a fresh generation is in generated_files_equal (tests/cells.cmake).
set(DOC_LEF lib/sky130_sh_sc_12t.lef)
sh_check(doc_readmes python3 tests/checks/doc_readmes.py cells ${DOC_LEF})
sh_check(doc_readmes_planted_size bash -c "tests/checks/doc_plant.sh size && tests/checks/expect_fail.sh -p 'inv_1/README.md: size 1.840' -- python3 tests/checks/doc_readmes.py build/planted/doc/size ${DOC_LEF}")
# A non-standard device without cells/<cell>/vt_justification.md must stop the generator.
sh_check(doc_vt_justification_required bash -c "tests/checks/doc_plant.sh vt && tests/checks/expect_fail.sh -p 'vt_justification.md: missing' -- python3 flow/doc/gen_docs.py --lef ${DOC_LEF} --index build/planted/doc/vt/library.md build/planted/doc/vt/sky130_sh_sc_12t__inv_1")
