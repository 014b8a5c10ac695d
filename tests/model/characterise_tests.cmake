add_executable(model_characterise_test ${CMAKE_CURRENT_LIST_DIR}/characterise_test.cpp)
target_link_libraries(model_characterise_test PRIVATE velring_characterise)
add_test(NAME model_characterise
         COMMAND model_characterise_test ${CMAKE_CURRENT_LIST_DIR}/../cases/characterise)
