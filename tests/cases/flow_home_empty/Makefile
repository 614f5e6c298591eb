finish:
	@echo "nothing to build"
