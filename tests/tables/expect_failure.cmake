if(DEFINED PDK_ROOT)
  set(ENV{PDK_ROOT} "${PDK_ROOT}")
endif()

execute_process(COMMAND ${COMMAND}
  RESULT_VARIABLE result
  OUTPUT_VARIABLE output
  ERROR_VARIABLE error)
message("${output}${error}")

if(result EQUAL 0)
  message(FATAL_ERROR "expected a non-zero exit")
endif()
if(NOT error MATCHES "${EXPECT}")
  message(FATAL_ERROR "error output does not match '${EXPECT}'")
endif()
