TABLES_OUT ?= build/tables

# each tool runs one ngspice at a time, so make -j2 tables keeps two going
.PHONY: tables tables-gmid tables-delay tables-tools
tables: tables-gmid tables-delay

tables-tools: $(BUILD)/CMakeCache.txt
	cmake --build $(BUILD) --target gmid_table delay_table

tables-gmid: tables-tools
	$(BUILD)/src/tables/gmid_table --out $(TABLES_OUT)

tables-delay: tables-tools
	$(BUILD)/src/tables/delay_table --out $(TABLES_OUT)
