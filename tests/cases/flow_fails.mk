finish:
	@echo "synthesis failed"
	@exit 2
