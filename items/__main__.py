from items.cli import main

raise SystemExit(main())
