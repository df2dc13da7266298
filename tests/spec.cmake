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

