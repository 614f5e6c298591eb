finish:
	@echo "synthesis stops here"
	@exit 1
