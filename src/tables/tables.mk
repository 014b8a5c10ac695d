TABLES_BUILD ?= build/cmake
TABLES_OUT ?= build/tables

.PHONY: tables
tables:
	test -f $(TABLES_BUILD)/CMakeCache.txt || cmake -S . -B $(TABLES_BUILD)
	cmake --build $(TABLES_BUILD) --target gmid_table delay_table
	$(TABLES_BUILD)/src/tables/gmid_table --out $(TABLES_OUT)
	$(TABLES_BUILD)/src/tables/delay_table --out $(TABLES_OUT)
