# spec/: the brief as data. sh_spec(VAR ARGS...) sets VAR to flow/spec/spec.py's answer (a list) at
# configure time; an area that needs a corner includes this file first, hence the guard.
include_guard(GLOBAL)
file(GLOB spec_files ${REPO}/spec/*.txt)
set_property(DIRECTORY APPEND PROPERTY CMAKE_CONFIGURE_DEPENDS ${spec_files})
function(sh_spec var)
  execute_process(COMMAND python3 ${REPO}/flow/spec/spec.py ${ARGN} RESULT_VARIABLE rc
                  OUTPUT_VARIABLE out ERROR_VARIABLE err OUTPUT_STRIP_TRAILING_WHITESPACE)
  if(NOT rc EQUAL 0)
    message(FATAL_ERROR "flow/spec/spec.py ${ARGN}: ${err}")
  endif()
  separate_arguments(out UNIX_COMMAND "${out}")
  set(${var} ${out} PARENT_SCOPE)
endfunction()
sh_spec(SPEC_LIB lib)
# The corner a one-corner check takes: its name, and its model section (func_spice --corners).
sh_spec(SPEC_TYPICAL corners --role typical)
sh_spec(SPEC_TYPICAL_SECTION corners --role typical --field section)

# The template the generator draws equals spec/library.txt; a copy with one figure one step off
# must fail, naming the figure.
sh_check(spec_template python3 tests/checks/spec_template.py)
sh_check(spec_template_planted bash tests/checks/spec_template_planted.sh)
# Corners appear in one place: no corner name outside spec/ but in generated files and docs. The
# planted case (a corner name in a .mk file) is scanned explicitly and must be found.
sh_check(spec_corners_one_place bash tests/checks/spec_corners_one_place.sh)
sh_check(spec_corners_one_place_planted bash tests/checks/expect_fail.sh
  -p "CORNER NAME tests/cases/spec_planted/corner_name.mk:2:"
  -- bash tests/checks/spec_corners_one_place.sh tests/cases/spec_planted)
