finish:
	@sleep 60
