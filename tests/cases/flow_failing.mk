finish:
	@echo placement stopped with an error
	@exit 3
