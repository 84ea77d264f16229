finish:
	@echo "nothing built"
